// Conversion controller of the monitor ADC.
// It powers the analog up and down, holds the integrator in reset whenever no
// conversion runs, and sequences 2^n periods of eight clocks: input for clocks
// 0 to 3 with the comparator strobed at clock 3, then the reference with its
// sign from that decision for clocks 4 to 7. A zero-input clock and one more
// strobe read the residue sign, and code = up - (residue negative), saturated.
// With chop_en high, chop crosses the transconductor for the second half of
// the periods, so its offset integrates with both signs and cancels.
`timescale 1ns / 1ps

module controller (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        start,
    input  logic [3:0]  n,
    input  logic        test,
    input  logic        chop_en,
    input  logic        comp,
    output logic        pd,
    output logic        sel_in,
    output logic        sel_refd,
    output logic        sel_refx,
    output logic        sel_zero,
    output logic        int_reset,
    output logic        strobe,
    output logic        chop,
    output logic [11:0] code,
    output logic        ready,
    output logic        busy,
    output logic        done,
    output logic        sdo
);

    localparam int WAKE_CLOCKS = 80;

    typedef enum logic [2:0] {
        OFF,
        WAKE,
        IDLE,
        CLEAR,
        CONVERT,
        RESIDUE
    } state_t;

    // Reset synchroniser
    logic reset_meta, reset_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // Resolution clamp
    logic [3:0] n_clamped;

    always_comb begin
        if (n < 4'd6)
            n_clamped = 4'd6;
        else if (n > 4'd12)
            n_clamped = 4'd12;
        else
            n_clamped = n;
    end

    state_t      state;
    logic [6:0]  wake_count;
    logic [2:0]  phase;
    logic [12:0] period;
    logic [12:0] up_count;
    logic [12:0] last_period;
    logic [12:0] chop_period;
    logic        request;
    logic        test_latched;
    logic        chop_latched;

    wire wake_done   = (wake_count == WAKE_CLOCKS - 1);
    wire last_phase  = (phase == 3'd7);
    wire conversion_end = last_phase && (period == last_period);

    // A start is remembered until its conversion begins, also across wake-up,
    // together with the n and test that came with it.
    wire accept_start = start && !busy;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            state        <= OFF;
            wake_count   <= '0;
            phase        <= '0;
            period       <= '0;
            up_count     <= '0;
            last_period  <= 13'd63;
            chop_period  <= 13'd32;
            request      <= 1'b0;
            test_latched <= 1'b0;
            chop_latched <= 1'b0;
            code         <= '0;
            pd           <= 1'b1;
            sel_in       <= 1'b0;
            sel_refd     <= 1'b0;
            sel_refx     <= 1'b0;
            sel_zero     <= 1'b1;
            int_reset    <= 1'b0;
            strobe       <= 1'b0;
            chop         <= 1'b0;
            ready        <= 1'b0;
            busy         <= 1'b0;
            done         <= 1'b0;
            sdo          <= 1'b0;
        end else begin
            done <= 1'b0;

            if (accept_start) begin
                request      <= 1'b1;
                busy         <= 1'b1;
                test_latched <= test;
                chop_latched <= chop_en;
                last_period  <= (13'd1 << n_clamped) - 13'd1;
                chop_period  <= 13'd1 << (n_clamped - 4'd1);
            end

            case (state)
                // Analog off, OTA inputs held at vcm
                OFF: begin
                    if (enable || request || accept_start) begin
                        state      <= WAKE;
                        wake_count <= '0;
                        pd         <= 1'b0;
                        sel_zero   <= 1'b1;
                        int_reset  <= 1'b1;
                    end
                end

                WAKE: begin
                    wake_count <= wake_count + 7'd1;
                    if (wake_done) begin
                        ready <= 1'b1;
                        state <= IDLE;
                        if (request) begin
                            state <= CLEAR;
                            phase <= '0;
                        end
                    end
                end

                // Awake, integrator held in reset
                IDLE: begin
                    if (request) begin
                        state <= CLEAR;
                        phase <= '0;
                    end else if (!enable && !accept_start) begin
                        state     <= OFF;
                        pd        <= 1'b1;
                        int_reset <= 1'b0;
                        ready     <= 1'b0;
                    end
                end

                // One whole period of reset before every conversion
                CLEAR: begin
                    phase <= phase + 3'd1;
                    if (last_phase) begin
                        state     <= CONVERT;
                        request   <= 1'b0;
                        period    <= '0;
                        up_count  <= '0;
                        int_reset <= 1'b0;
                        sel_zero  <= test_latched;
                        sel_in    <= !test_latched;
                    end
                end

                CONVERT: begin
                    phase  <= phase + 3'd1;
                    strobe <= (phase == 3'd2);

                    // Decision taken one clock before the input window ends
                    if (phase == 3'd3) begin
                        up_count <= up_count + {12'd0, comp};
                        sel_in   <= 1'b0;
                        sel_zero <= 1'b0;
                        sel_refx <= comp;
                        sel_refd <= !comp;
                    end

                    if (last_phase) begin
                        sel_refx <= 1'b0;
                        sel_refd <= 1'b0;
                        if (conversion_end) begin
                            state    <= RESIDUE;
                            phase    <= '0;
                            sel_zero <= 1'b1;
                        end else begin
                            period   <= period + 13'd1;
                            sel_zero <= test_latched;
                            sel_in   <= !test_latched;
                            // The swap falls in the mux's break-before-make gap.
                            if (period + 13'd1 == chop_period)
                                chop <= chop_latched;
                        end
                    end
                end

                // Zero-input clock, strobe, then the residue sign
                RESIDUE: begin
                    phase  <= phase + 3'd1;
                    strobe <= (phase == 3'd0);
                    if (phase == 3'd1) begin
                        code      <= saturate(up_count, !comp, last_period + 13'd1);
                        done      <= 1'b1;
                        busy      <= 1'b0;
                        chop      <= 1'b0;
                        int_reset <= 1'b1;
                        sel_zero  <= 1'b1;
                        if (enable) begin
                            state <= IDLE;
                        end else begin
                            state     <= OFF;
                            pd        <= 1'b1;
                            int_reset <= 1'b0;
                            ready     <= 1'b0;
                        end
                    end
                end

                default: state <= OFF;
            endcase
        end
    end

    // code = up - (residue negative), held to 0 .. 2^n - 1
    function automatic logic [11:0] saturate(input logic [12:0] up,
                                             input logic negative,
                                             input logic [12:0] periods);
        logic [12:0] value;
        if (negative && up == 13'd0)
            value = 13'd0;
        else
            value = up - {12'd0, negative};
        if (value > periods - 13'd1)
            value = periods - 13'd1;
        return value[11:0];
    endfunction

endmodule
