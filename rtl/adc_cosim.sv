// d_cosim wrapper of the controller: one input and one output vector.
`timescale 1ns / 1ps

module adc_cosim (
    input  logic [9:0]  inputs,
    output logic [22:0] outputs
);

    logic [11:0] code;
    logic        pd, sel_in, sel_refd, sel_refx, sel_zero, int_reset, strobe;
    logic        ready, busy, done, sdo;

    controller controller (
        .clk      (inputs[9]),
        .rst_n    (inputs[8]),
        .enable   (inputs[7]),
        .start    (inputs[6]),
        .n        (inputs[5:2]),
        .test     (inputs[1]),
        .comp     (inputs[0]),
        .pd       (pd),
        .sel_in   (sel_in),
        .sel_refd (sel_refd),
        .sel_refx (sel_refx),
        .sel_zero (sel_zero),
        .int_reset(int_reset),
        .strobe   (strobe),
        .code     (code),
        .ready    (ready),
        .busy     (busy),
        .done     (done),
        .sdo      (sdo)
    );

    assign outputs = {pd, sel_in, sel_refd, sel_refx, sel_zero, int_reset, strobe,
                      ready, busy, done, sdo, code};

endmodule
