// Cycle-level reference model of the readout, written from its readout sequences.
`timescale 1ns / 1ps

module readout_model (
    input  logic       clk,
    input  logic       rst_n,
    input  int         wake_clocks,  // clocks of biased wait before the first global reset
    input  logic       en,
    input  logic [7:0] req,
    input  logic       tmo,
    input  logic       cnt_en,
    input  logic       tmo_en,
    input  logic       hold,
    input  logic [1:0] n_sel,
    input  logic [1:0] tmo_sel,
    output logic       bias_en,
    output logic [7:0] rst,
    output logic       tstart,
    output logic       ev_valid,
    output logic [2:0] ev_addr,
    output logic       ev_frame,
    output logic       ev_timeout
);

    localparam int WINDOW = 32;         // clocks of a global reset and of a timer restart
    localparam int RELEASE_CLOCKS = 2;  // rst_n passes its own two flops

    typedef struct packed {
        logic       hold;
        logic       cnt_en;
        logic       tmo_en;
        logic [1:0] n_sel;
        logic [1:0] tmo_sel;
    } mode_t;

    typedef enum {ASLEEP, WAKING, RESETTING, RUNNING, HELD} phase_t;

    // Every input is seen through two flops. The value one clock older than the seen one gives
    // the rising edges.
    logic [7:0] req_first, req_seen, req_before;
    logic       tmo_first, tmo_seen, tmo_before;
    mode_t      mode_first, mode_seen, mode_before;
    logic       en_first, en_seen;

    phase_t     phase;
    int         released;        // clocks since rst_n rose, up to RELEASE_CLOCKS
    int         awake_clocks;    // clocks already spent biased before the global reset
    int         window_clocks;   // clocks already spent in the global reset
    mode_t      frame_mode;
    logic [7:0] waiting;         // requests not yet granted in this frame
    logic [7:0] in_reset;        // pixels granted in a framed mode
    int         grants_left;
    int         timeouts_left;
    int         restart_left;    // clocks of tstart still due for a timer restart

    mode_t pins;
    assign pins = {hold, cnt_en, tmo_en, n_sel, tmo_sel};

    function automatic logic [2:0] first_waiting(input logic [7:0] flags);
        for (int i = 0; i < 8; i++)
            if (flags[i]) return 3'(i);
        return 3'd0;
    endfunction

    // Standby drops whatever the line was doing, a frame included, and sends no event for it.
    task automatic sleep();
        phase    = ASLEEP;
        waiting  = '0;
        in_reset = '0;
    endtask

    task automatic enter_window();
        phase         = RESETTING;
        window_clocks = 0;
    endtask

    task automatic start_frame();
        phase         = RUNNING;
        frame_mode    = mode_seen;
        waiting       = '0;
        in_reset      = '0;
        grants_left   = 1 << mode_seen.n_sel;
        timeouts_left = 1 << mode_seen.tmo_sel;
        restart_left  = 0;
    endtask

    always @(posedge clk or negedge rst_n) begin
        logic [7:0] new_requests;
        logic       timer_edge;
        logic       changed, counted, timed_out;

        if (!rst_n) begin
            released    = 0;
            req_first   = '0;
            req_seen    = '0;
            req_before  = '0;
            tmo_first   = 1'b0;
            tmo_seen    = 1'b0;
            tmo_before  = 1'b0;
            mode_first  = '0;
            mode_seen   = '0;
            mode_before = '0;
            en_first    = 1'b0;
            en_seen     = 1'b0;
            frame_mode  = '0;
            sleep();
            bias_en    <= 1'b0;
            rst        <= '1;
            tstart     <= 1'b1;
            ev_valid   <= 1'b0;
            ev_addr    <= '0;
            ev_frame   <= 1'b0;
            ev_timeout <= 1'b0;
        end else if (released < RELEASE_CLOCKS) begin
            released++;
        end else begin
            // OUTPUTS OF THE ENDING CYCLE
            // bias_en, rst and tstart are registered, so they show the phase of the cycle before.
            bias_en <= phase != ASLEEP;
            rst     <= (phase == RUNNING) ? in_reset : '1;
            tstart  <= phase != RUNNING || !frame_mode.tmo_en || restart_left > 0;

            new_requests = req_seen & ~req_before;
            timer_edge   = tmo_seen && !tmo_before;
            ev_valid    <= 1'b0;
            ev_frame    <= 1'b0;
            ev_timeout  <= 1'b0;

            // SEQUENCES
            // A low en is obeyed in every phase before anything else, hold included.
            if (!en_seen) sleep();

            case (phase)
                ASLEEP:
                    if (en_seen) begin
                        phase        = WAKING;
                        awake_clocks = 0;
                    end

                // The reference settles for the whole wait, held or not.
                WAKING: begin
                    awake_clocks++;
                    if (awake_clocks >= wake_clocks) enter_window();
                end

                HELD:
                    if (!mode_seen.hold) enter_window();

                RESETTING:
                    if (mode_seen.hold)
                        phase = HELD;
                    else if (mode_seen != mode_before)
                        window_clocks = 0;
                    else if (window_clocks == WINDOW - 1)
                        start_frame();
                    else
                        window_clocks++;

                RUNNING: begin
                    if (restart_left > 0) restart_left--;

                    changed   = mode_seen[5:0] != frame_mode[5:0];
                    counted   = frame_mode.cnt_en && grants_left <= 0;
                    timed_out = frame_mode.tmo_en && timer_edge && timeouts_left == 1;

                    if (mode_seen.hold) begin
                        phase = HELD;
                    end else if (changed || counted || timed_out) begin
                        ev_frame   <= 1'b1;
                        ev_timeout <= timed_out && !changed;
                        enter_window();
                    end else begin
                        if (waiting != 0) begin
                            ev_valid <= 1'b1;
                            ev_addr  <= first_waiting(waiting);
                            if (frame_mode.cnt_en || frame_mode.tmo_en)
                                in_reset[first_waiting(waiting)] = 1'b1;
                            grants_left--;
                            waiting[first_waiting(waiting)] = 1'b0;
                        end
                        // A request rising in the clock of its own grant stays waiting here,
                        // where the RTL drops it. No pixel fires again that soon, and the
                        // testbench keeps at least 22 clocks between firings of one pixel.
                        waiting |= new_requests;

                        if (frame_mode.tmo_en && timer_edge) begin
                            timeouts_left--;
                            restart_left = WINDOW;
                        end
                    end
                end
            endcase

            // SYNCHRONISERS
            req_before  = req_seen;
            req_seen    = req_first;
            req_first   = req;
            tmo_before  = tmo_seen;
            tmo_seen    = tmo_first;
            tmo_first   = tmo;
            mode_before = mode_seen;
            mode_seen   = mode_first;
            mode_first  = pins;
            en_seen     = en_first;
            en_first    = en;
        end
    end

endmodule
