// Readout with its 20 MHz clock and an event receiver, for co-simulation in the tfns bench.
`timescale 1ns / 1ps

module readout_clock (
    input  logic       rst_n,
    input  logic [7:0] req,
    input  logic       tmo,
    input  logic       cnt_en,
    input  logic       tmo_en,
    input  logic       hold,
    input  logic [1:0] n_sel,
    input  logic [1:0] tmo_sel,
    input  logic       en,
    output logic [7:0] rst,
    output logic       tstart,
    output logic       bias_en
);

    logic       clk = 1'b0;
    logic       ev_valid, ev_frame, ev_timeout;
    logic [2:0] ev_addr;
    integer     log_file;

    // The clock runs inside the logic simulator, so ngspice steps only where the line moves.
    always #25 clk = ~clk;

    readout dut (.*);

    // RECEIVER
    // Timestamps every event on clk, as the host does, into a file that the bench reads.
    initial log_file = $fopen("events.txt", "w");

    always @(posedge clk) begin
        if (ev_valid)
            $fdisplay(log_file, "%0d grant %0d", $time, ev_addr);
        if (ev_frame)
            $fdisplay(log_file, "%0d frame %0d", $time, ev_timeout);
        $fflush(log_file);
    end

    always @(hold)
        $fdisplay(log_file, "%0d hold %0d", $time, hold);

endmodule
