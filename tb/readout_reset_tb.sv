// Reset test of the readout: unknown output bits while rst_n is low and after its release.
`timescale 1ns / 1ps

module readout_reset_tb;

    localparam int TRIALS = 64;
    localparam int AFTER_CLOCKS = 300;

    logic clk = 1'b0;
    always #25 clk = ~clk;

    logic       rst_n;
    logic       en;
    logic [7:0] req;
    logic       tmo;
    logic       cnt_en, tmo_en, hold;
    logic [1:0] n_sel, tmo_sel;

    logic [7:0] rst;
    logic       bias_en, tstart, ev_valid, ev_frame, ev_timeout;
    logic [2:0] ev_addr;

    readout dut (.*);

    // Each trial runs past the wake-up wait, so that frames come after the release too.
    int wake_clocks = dut.WAKE_CLOCKS;

    int seed = 5;
    int unknown = 0;
    int samples = 0;

    function automatic int draw(input int low, input int high);
        return low + {$random(seed)} % (high - low + 1);
    endfunction

    function automatic int unknown_bits();
        logic [15:0] outputs;
        int          count;

        outputs = {bias_en, rst, tstart, ev_valid, ev_addr, ev_frame, ev_timeout};
        count   = 0;
        for (int b = 0; b < 16; b++)
            if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) count++;
        return count;
    endfunction

    task automatic inputs_unknown();
        {en, req, tmo, cnt_en, tmo_en, hold, n_sel, tmo_sel} = 'x;
    endtask

    task automatic inputs_random();
        {en, req, tmo, cnt_en, tmo_en, hold, n_sel, tmo_sel} = 17'($random(seed));
    endtask

    // lands on a random odd picosecond inside the clock after the next rising edge
    task automatic off_edge();
        @(posedge clk);
        #((2 * draw(0, 24_999) + 1) * 0.001);
    endtask

    task automatic sample(input string phase, input int trial);
        int count;

        @(negedge clk);
        count = unknown_bits();
        samples++;
        if (count != 0) begin
            unknown += count;
            if (unknown == count)
                $display("trial %0d: %0d unknown output bits %s, bias_en %b rst %b tstart %b %s",
                         trial, count, phase, bias_en, rst, tstart,
                         $sformatf("ev %b %b %b %b", ev_valid, ev_addr, ev_frame, ev_timeout));
        end
    endtask

    // Inputs are unknown in even trials and random in odd ones while rst_n is low. The first
    // trial starts from power-up, with every register unknown.
    initial begin
        rst_n = 1'bx;
        inputs_unknown();
        #1.001;

        for (int trial = 0; trial < TRIALS; trial++) begin
            if (trial > 0) off_edge();
            rst_n = 1'b0;
            if (trial % 2 == 0) inputs_unknown();

            repeat (draw(1, 6)) begin
                if (trial % 2 == 1) inputs_random();
                sample("in reset", trial);
            end

            off_edge();
            rst_n = 1'b1;
            inputs_random();
            hold = draw(0, 7) == 0;
            en   = draw(0, 7) != 0;

            for (int c = 0; c < wake_clocks + AFTER_CLOCKS; c++) begin
                sample("after release", trial);
                #((2 * draw(0, 24_999) + 1) * 0.001);
                req = 8'($random(seed)) & 8'($random(seed));
                tmo = draw(0, 15) == 0;
                if (draw(0, 99) == 0) {cnt_en, tmo_en, n_sel, tmo_sel} = 6'($random(seed));
                if (draw(0, 999) == 0) en = ~en;
            end
        end

        $display("%0d trials, %0d samples of 16 output bits", TRIALS, samples);
        $display("reset_x = %0d", unknown);
        $finish;
    end

endmodule
