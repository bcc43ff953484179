// Behavioural integrator and comparator of the converter
`timescale 1ns / 1ps

module analog_model #(
    parameter real STEP = 0.75,
    parameter real VREF = 0.2
) (
    input  logic clk,
    input  logic pd,
    input  logic sel_in,
    input  logic sel_refd,
    input  logic sel_refx,
    input  logic sel_zero,
    input  logic int_reset,
    input  logic strobe,
    input  logic chop,
    input  real  vin,
    input  real  offset,
    output logic comp,
    output real  state,
    output int   select_faults
);

    logic strobe_before;
    real  drive;

    initial begin
        comp          = 1'b0;
        state         = 0.0;
        select_faults = 0;
        strobe_before = 1'b0;
    end

    // The controls change on the rising clock edge, so we evaluate each clock
    // at its falling edge, with the value they held for the whole clock.
    always @(negedge clk) begin
        // Latch on the strobe's rising edge, before this clock integrates
        if (strobe === 1'b1 && strobe_before !== 1'b1)
            comp = (state > 0.0);
        strobe_before = strobe;

        case ({sel_in, sel_refd, sel_refx, sel_zero})
            4'b1000: drive = vin;
            4'b0100: drive = VREF;
            4'b0010: drive = -VREF;
            4'b0001: drive = 0.0;
            default: begin
                drive = 0.0;
                select_faults = select_faults + 1;
            end
        endcase

        // STEP per half period of four clocks; chop reverses only the offset
        if (int_reset === 1'b1)
            state = 0.0;
        else if (pd === 1'b0)
            state = state + STEP / 4.0 * (drive + (chop === 1'b1 ? -offset : offset));
    end

endmodule
