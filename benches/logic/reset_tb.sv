// Controller outputs after reset, under random inputs
`timescale 1ns / 1ps

module reset_tb;

    localparam int CYCLES = 20000;
    localparam int SEED   = 1234;

    logic        clk     = 1'b0;
    logic        rst_n   = 1'b1;
    logic        enable  = 1'b0;
    logic        start   = 1'b0;
    logic [3:0]  n       = 4'd0;
    logic        test    = 1'b0;
    logic        chop_en = 1'b0;
    logic        dem_en  = 1'b0;
    logic        comp    = 1'b0;

    logic        pd, sel_in, sel_refd, sel_refx, sel_zero, int_reset, strobe, chop, dem;
    logic [11:0] code;
    logic        ready, busy, done, sdo;

    controller dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .enable   (enable),
        .start    (start),
        .n        (n),
        .test     (test),
        .chop_en  (chop_en),
        .dem_en   (dem_en),
        .comp     (comp),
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

    always #62.5 clk = ~clk;

    wire [25:0] outputs = {pd, sel_in, sel_refd, sel_refx, sel_zero, int_reset, strobe, chop, dem,
                           code, ready, busy, done, sdo};

    integer seed       = SEED;
    integer reset_seed = SEED + 1;
    bit     running    = 1'b0;
    int     unknowns   = 0;
    int     resets     = 0;
    int     dones      = 0;
    int     sdo_clocks = 0;

    initial begin
        // rst_n falls after time zero so that the edge is seen
        #20 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        running = 1'b1;

        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(negedge clk);
            if ($isunknown(outputs))
                unknowns++;
            if (done === 1'b1)
                dones++;
            if (sdo === 1'b1)
                sdo_clocks++;

            // Mostly n = 6, so that many conversions and test-mode streams fit in
            comp    = $random(seed);
            start   = ($random(seed) & 15) == 0;
            test    = $random(seed);
            chop_en = $random(seed);
            dem_en  = $random(seed);
            n       = (($random(seed) & 7) == 0) ? 4'($random(seed)) : 4'd6;
            if (($random(seed) & 511) == 0)
                enable = !enable;
        end
        running = 1'b0;

        $display("reset_cycles = %0d", CYCLES);
        $display("reset_pulses = %0d", resets);
        $display("reset_done_pulses = %0d", dones);
        $display("reset_sdo_clocks = %0d", sdo_clocks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

    // Asynchronous resets every 50 to 180 us, away from the clock edges
    initial begin
        wait (running);
        forever begin
            #(50000 + ($random(reset_seed) & 32'h1ffff) + 0.3);
            rst_n = 1'b0;
            #(10 + ($random(reset_seed) & 32'h1ff) + 0.3);
            rst_n = 1'b1;
            resets++;
        end
    end

endmodule
