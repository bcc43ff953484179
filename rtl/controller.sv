// Conversion controller of the monitor ADC.
// It powers the analog up and down, holds the integrator in reset whenever no
// conversion runs, and sequences 2^n periods of eight clocks, each integrating
// the input for clocks 0 to 3 and then the reference with the sign of the
// decision strobed at clock 3, before a residue strobe corrects the up count
// into the code. With chop_en high the transconductor is crossed for the second
// half of the periods, so its offset cancels, and with dem_en high dem swaps its
// fold sinks and output sources at every period boundary. In test mode a
// conversion of the shorted input is followed by one of the reference, and every
// decision and the four counts go out on sdo.
`timescale 1ns / 1ps

module controller (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        start,
    input  logic [3:0]  n,
    input  logic        test,
    input  logic        chop_en,
    input  logic        dem_en,
    input  logic        comp,
    output logic        pd,
    output logic        sel_in,
    output logic        sel_refd,
    output logic        sel_refx,
    output logic        sel_zero,
    output logic        int_reset,
    output logic        strobe,
    output logic        chop,
    output logic        dem,
    output logic [11:0] code,
    output logic        ready,
    output logic        busy,
    output logic        done,
    output logic        sdo
);

    localparam int WAKE_CLOCKS = 80;
    localparam int HOLD_CLOCKS = 6;
    localparam int COUNT_BITS  = 52;

    typedef enum logic [2:0] {
        OFF,
        WAKE,
        IDLE,
        CLEAR,
        CONVERT,
        RESIDUE,
        STREAM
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
    logic        dem_latched;
    logic        reference;
    logic        decision;
    logic [12:0] up_shorted;
    logic [COUNT_BITS-1:0] counts;
    logic [5:0]  stream_count;

    wire wake_done      = (wake_count == WAKE_CLOCKS - 1);
    wire last_phase     = (phase == 3'd7);
    wire conversion_end = last_phase && (period == last_period);
    wire stream_end     = (stream_count == HOLD_CLOCKS + COUNT_BITS - 1);
    wire [12:0] period_count = last_period + 13'd1;

    // Input window source: the input, or in test mode vcm and then the reference
    wire window_in   = !test_latched;
    wire window_zero = test_latched && !reference;
    wire window_ref  = test_latched && reference;

    // A start is remembered until its conversion begins, also across wake-up,
    // together with the n and test that came with it.
    wire accept_start = start && !busy;

    wire finishing = (state == RESIDUE && phase == 3'd1 && !test_latched)
                  || (state == STREAM && stream_end);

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
            dem_latched  <= 1'b0;
            reference    <= 1'b0;
            decision     <= 1'b0;
            up_shorted   <= '0;
            counts       <= '0;
            stream_count <= '0;
            code         <= '0;
            pd           <= 1'b1;
            sel_in       <= 1'b0;
            sel_refd     <= 1'b0;
            sel_refx     <= 1'b0;
            sel_zero     <= 1'b1;
            int_reset    <= 1'b0;
            strobe       <= 1'b0;
            chop         <= 1'b0;
            dem          <= 1'b0;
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
                dem_latched  <= dem_en;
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

                    // Between the test-mode conversions the last shorted decision
                    // has been on sdo for eight clocks by now (two of residue, six
                    // of reset), so sdo goes low until the first reference decision.
                    if (phase == 3'd5)
                        sdo <= 1'b0;

                    if (last_phase) begin
                        state     <= CONVERT;
                        request   <= 1'b0;
                        period    <= '0;
                        up_count  <= '0;
                        int_reset <= 1'b0;
                        sel_in    <= window_in;
                        sel_zero  <= window_zero;
                        sel_refd  <= window_ref;
                    end
                end

                CONVERT: begin
                    phase  <= phase + 3'd1;
                    strobe <= (phase == 3'd2);

                    // Decision taken one clock before the input window ends
                    if (phase == 3'd3) begin
                        up_count <= up_count + {12'd0, comp};
                        decision <= comp;
                        sel_in   <= 1'b0;
                        sel_zero <= 1'b0;
                        sel_refx <= comp;
                        sel_refd <= !comp;
                    end

                    // In test mode each decision goes out on sdo during the next
                    // period. The last one stays for the two residue clocks and
                    // six more, so that it too is eight clocks long.
                    if (last_phase) begin
                        sdo      <= test_latched && decision;
                        sel_refx <= 1'b0;
                        sel_refd <= 1'b0;
                        if (conversion_end) begin
                            state    <= RESIDUE;
                            phase    <= '0;
                            sel_zero <= 1'b1;
                            dem      <= 1'b0;
                        end else begin
                            period   <= period + 13'd1;
                            sel_in   <= window_in;
                            sel_zero <= window_zero;
                            sel_refd <= window_ref;

                            // dem high in odd periods
                            dem <= dem_latched && !period[0];

                            // The chop falls in the mux's break-before-make gap.
                            // The reference conversion runs unchopped, because
                            // either sign of offset overranges one of its halves.
                            if (period + 13'd1 == chop_period)
                                chop <= chop_latched && !reference;
                        end
                    end
                end

                // Zero-input clock, strobe, then the residue sign
                RESIDUE: begin
                    phase  <= phase + 3'd1;
                    strobe <= (phase == 3'd0);
                    if (phase == 3'd1) begin
                        code      <= saturate(up_count, !comp, period_count);
                        chop      <= 1'b0;
                        int_reset <= 1'b1;
                        sel_zero  <= 1'b1;
                        if (test_latched && !reference) begin
                            state      <= CLEAR;
                            phase      <= '0;
                            reference  <= 1'b1;
                            up_shorted <= up_count;
                        end else if (test_latched) begin
                            state        <= STREAM;
                            stream_count <= '0;
                            counts       <= {up_shorted, period_count - up_shorted,
                                             up_count, period_count - up_count};
                        end
                    end
                end

                // Last decision held, then the counts MSB first
                STREAM: begin
                    stream_count <= stream_count + 6'd1;
                    if (stream_count >= HOLD_CLOCKS - 1) begin
                        sdo    <= counts[COUNT_BITS-1];
                        counts <= counts << 1;
                    end
                end

                default: state <= OFF;
            endcase

            // End of a conversion, or of the test-mode stream
            if (finishing) begin
                done      <= 1'b1;
                busy      <= 1'b0;
                reference <= 1'b0;
                sdo       <= 1'b0;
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
