// d_cosim wrapper of the controller: one input and one output vector.
`timescale 1ns / 1ps

module adc_cosim (
    input  logic [11:0] inputs,
    output logic [24:0] outputs
);

    logic [11:0] code;
    logic        pd, sel_in, sel_refd, sel_refx, sel_zero, int_reset, strobe, chop, dem;
    logic        ready, busy, done, sdo;

    controller controller (
        .clk      (inputs[11]),
        .rst_n    (inputs[10]),
        .enable   (inputs[9]),
        .start    (inputs[8]),
        .n        (inputs[7:4]),
        .test     (inputs[3]),
        .chop_en  (inputs[2]),
        .dem_en   (inputs[1]),
        .comp     (inputs[0]),
        .pd       (pd),
        .sel_in   (sel_in),
        .sel_refd (sel_refd),
        .sel_refx (sel_refx),
        .sel_zero (sel_zero),
        .int_reset(int_reset),
        .strobe   (strobe),
        .chop     (chop),
        .dem      (dem),
        .code     (code),
        .ready    (ready),
        .busy     (busy),
        .done     (done),
        .sdo      (sdo)
    );

    assign outputs = {pd, sel_in, sel_refd, sel_refx, sel_zero, int_reset, strobe, chop, dem,
                      ready, busy, done, sdo, code};

endmodule
