// d_cosim wrapper of the controller: one input and one output vector.
`timescale 1ns / 1ps

module adc_cosim (
    input  logic [10:0] inputs,
    output logic [23:0] outputs
);

    logic [11:0] code;
    logic        pd, sel_in, sel_refd, sel_refx, sel_zero, int_reset, strobe, chop;
    logic        ready, busy, done, sdo;

    controller controller (
        .clk      (inputs[10]),
        .rst_n    (inputs[9]),
        .enable   (inputs[8]),
        .start    (inputs[7]),
        .n        (inputs[6:3]),
        .test     (inputs[2]),
        .chop_en  (inputs[1]),
        .comp     (inputs[0]),
        .pd       (pd),
        .sel_in   (sel_in),
        .sel_refd (sel_refd),
        .sel_refx (sel_refx),
        .sel_zero (sel_zero),
        .int_reset(int_reset),
        .strobe   (strobe),
        .chop     (chop),
        .code     (code),
        .ready    (ready),
        .busy     (busy),
        .done     (done),
        .sdo      (sdo)
    );

    assign outputs = {pd, sel_in, sel_refd, sel_refx, sel_zero, int_reset, strobe, chop,
                      ready, busy, done, sdo, code};

endmodule
