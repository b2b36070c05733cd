* ---------------------------------------------------------------------------
* trim_cells.spice    Ideal leaf cells for the trim stand-ins
* ---------------------------------------------------------------------------
.subckt trim_invert IN OUT VSS
einv OUT VSS IN VSS -1
.ends trim_invert
