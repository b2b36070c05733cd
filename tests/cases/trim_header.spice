* ---------------------------------------------------------------------------
* trim_header.spice    Model-free header for the trim search tests
* ---------------------------------------------------------------------------
.temp 27
.param vdd=1.8
