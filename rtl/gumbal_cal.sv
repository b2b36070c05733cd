// ---------------------------------------------------------------------------
// gumbal_cal.sv    Balance calibration logic of the Gumbal LNA
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module gumbal_cal #(
    parameter int WAIT_CODE   = 44,
    parameter int WAIT_SELECT = 14,
    parameter int STARTUP     = WAIT_SELECT
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CAL,
    input  logic       MANUAL,
    input  logic       EN,
    input  logic [3:0] TRIM,
    input  logic       DEC,
    output logic [3:0] CODE,
    output logic       HALF,
    output logic       DET_EN,
    output logic       ZERO,
    output logic       SELP,
    output logic       SELN,
    output logic       SAMPP,
    output logic       SAMPN,
    output logic       STROBE,
    output logic       DONE,
    output logic       FAIL
);

    // DEC is used three clocks after STROBE falls, which gives the comparator
    // two clocks from the strobe to resolve ahead of its synchroniser.
    localparam int RESOLVE = 3;

    // The start-up wait is the detector's zero phase, in which it settles
    // with no tone and its output is held as the gain stage's reference.
    // Waits in clocks at the fastest clock, 50 MHz: after a code change
    // (trim gate filter and CS gate bias) a sample settles within 0.1 dB in
    // 693 ns at ss_cold and ss_hot_rclow, and after a selector change in
    // 237 ns (benches/det_settle.sp, schematic front end).
    //
    // Both samples track OUTP, and VSN alone then moves to OUTN. The
    // comparator's input pair carries part of a move of one input onto the
    // other, so a VSP held while VSN still carried the previous trial's OUTN
    // would be pulled by that history.
    localparam int LONGEST_WAIT = (WAIT_CODE > WAIT_SELECT) ? WAIT_CODE : WAIT_SELECT;
    localparam int LONGEST      = (STARTUP > LONGEST_WAIT)
                                  ? ((STARTUP > RESOLVE) ? STARTUP : RESOLVE)
                                  : ((LONGEST_WAIT > RESOLVE) ? LONGEST_WAIT : RESOLVE);
    localparam int COUNT_BITS   = $clog2(LONGEST);

    localparam logic [COUNT_BITS-1:0] STARTUP_LAST = COUNT_BITS'(STARTUP - 1);
    localparam logic [COUNT_BITS-1:0] CODE_LAST    = COUNT_BITS'(WAIT_CODE - 1);
    localparam logic [COUNT_BITS-1:0] SELECT_LAST  = COUNT_BITS'(WAIT_SELECT - 1);
    localparam logic [COUNT_BITS-1:0] RESOLVE_LAST = COUNT_BITS'(RESOLVE - 1);

    localparam logic [3:0] RESET_CODE = 4'd8;

    typedef enum logic [3:0] {
        IDLE,
        START,
        TRACK_P,
        HOLD_P,
        GAP,
        TRACK_N,
        HOLD_N,
        COMPARE,
        RESOLVE_WAIT
    } state_t;

    // -----------------------------------------------------------------------
    // Synchronisers
    // -----------------------------------------------------------------------
    logic cal_meta, cal_sync, cal_last;
    logic manual_meta, manual_sync;
    logic en_meta, en_sync;
    logic dec_meta, dec_sync;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            cal_meta    <= 1'b0;
            cal_sync    <= 1'b0;
            cal_last    <= 1'b0;
            manual_meta <= 1'b0;
            manual_sync <= 1'b0;
            en_meta     <= 1'b0;
            en_sync     <= 1'b0;
            dec_meta    <= 1'b0;
            dec_sync    <= 1'b0;
        end else begin
            cal_meta    <= CAL;
            cal_sync    <= cal_meta;
            cal_last    <= cal_sync;
            manual_meta <= MANUAL;
            manual_sync <= manual_meta;
            en_meta     <= EN;
            en_sync     <= en_meta;
            dec_meta    <= DEC;
            dec_sync    <= dec_meta;
        end
    end

    // -----------------------------------------------------------------------
    // Sequencer and search register
    // -----------------------------------------------------------------------
    state_t                state;
    logic [COUNT_BITS-1:0] count;
    logic [3:0]            probe;
    logic [3:0]            code_held;
    logic [3:0]            code_saved;
    logic                  done_saved;
    logic                  half_on;

    logic       start, abort, count_end;
    logic [3:0] result;

    assign start     = (state == IDLE) && cal_sync && !cal_last && en_sync && !manual_sync;
    assign abort     = (state != IDLE) && (manual_sync || !en_sync);
    assign count_end = (count == '0);
    assign result    = dec_sync ? code_held : (code_held & ~probe);

    // RST_N is released with no synchroniser. Out of reset every register
    // below holds its value in IDLE until a start, which takes CAL two clocks
    // through its synchroniser, so a release near a clock edge is harmless.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state      <= IDLE;
            count      <= '0;
            probe      <= 4'b0000;
            code_held  <= RESET_CODE;
            code_saved <= RESET_CODE;
            done_saved <= 1'b0;
            half_on    <= 1'b1;
            DET_EN     <= 1'b0;
            ZERO       <= 1'b0;
            SELP       <= 1'b0;
            SELN       <= 1'b0;
            SAMPP      <= 1'b0;
            SAMPN      <= 1'b0;
            STROBE     <= 1'b0;
            DONE       <= 1'b0;
            FAIL       <= 1'b0;
        end else if (abort) begin
            // A selector whose sampling switch is still closed stays on for
            // one more clock, so that the switch always opens first.
            state     <= IDLE;
            probe     <= 4'b0000;
            code_held <= code_saved;
            half_on   <= 1'b1;
            DET_EN    <= 1'b0;
            ZERO      <= 1'b0;
            SELP      <= SELP & SAMPP;
            SELN      <= SELN & SAMPN;
            SAMPP     <= 1'b0;
            SAMPN     <= 1'b0;
            STROBE    <= 1'b0;
            DONE      <= done_saved;
            FAIL      <= 1'b1;
        end else begin
            case (state)
                IDLE: begin
                    SELP <= 1'b0;
                    SELN <= 1'b0;
                    if (start) begin
                        state      <= START;
                        count      <= STARTUP_LAST;
                        code_saved <= code_held;
                        done_saved <= DONE;
                        DET_EN     <= 1'b1;
                        ZERO       <= 1'b1;
                        DONE       <= 1'b0;
                        FAIL       <= 1'b0;
                    end
                end

                START: begin
                    count <= count - 1'b1;
                    if (count_end) begin
                        state     <= TRACK_P;
                        count     <= CODE_LAST;
                        probe     <= 4'b1000;
                        code_held <= 4'b1000;
                        half_on   <= 1'b0;
                        ZERO      <= 1'b0;
                        SELP      <= 1'b1;
                        SAMPP     <= 1'b1;
                        SAMPN     <= 1'b1;
                    end
                end

                TRACK_P: begin
                    count <= count - 1'b1;
                    if (count_end) begin
                        state <= HOLD_P;
                        SAMPP <= 1'b0;
                    end
                end

                HOLD_P: begin
                    state <= GAP;
                    SELP  <= 1'b0;
                end

                // SAMPN has tracked OUTP since TRACK_P and stays closed.
                GAP: begin
                    state <= TRACK_N;
                    count <= SELECT_LAST;
                    SELN  <= 1'b1;
                end

                TRACK_N: begin
                    count <= count - 1'b1;
                    if (count_end) begin
                        state <= HOLD_N;
                        SAMPN <= 1'b0;
                    end
                end

                HOLD_N: begin
                    state  <= COMPARE;
                    SELN   <= 1'b0;
                    STROBE <= 1'b1;
                end

                COMPARE: begin
                    state  <= RESOLVE_WAIT;
                    count  <= RESOLVE_LAST;
                    STROBE <= 1'b0;
                end

                RESOLVE_WAIT: begin
                    count <= count - 1'b1;
                    if (count_end) begin
                        if (probe[0]) begin
                            state   <= IDLE;
                            probe   <= 4'b0000;
                            half_on <= 1'b1;
                            DET_EN  <= 1'b0;
                            if (result == 4'd0 || result == 4'd15) begin
                                code_held <= code_saved;
                                DONE      <= done_saved;
                                FAIL      <= 1'b1;
                            end else begin
                                code_held <= result;
                                DONE      <= 1'b1;
                            end
                        end else begin
                            state     <= TRACK_P;
                            count     <= CODE_LAST;
                            probe     <= probe >> 1;
                            code_held <= result | (probe >> 1);
                            SELP      <= 1'b1;
                            SAMPP     <= 1'b1;
                            SAMPN     <= 1'b1;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // -----------------------------------------------------------------------
    // Trim drive
    // -----------------------------------------------------------------------
    // MANUAL is taken from the pin, ahead of its synchroniser, so that the
    // override works with no clock.
    assign CODE = MANUAL ? TRIM : code_held;
    assign HALF = MANUAL | half_on;

endmodule
