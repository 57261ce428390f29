// Readout of the sunline pixel line: arbiter, encoder, winner counter, time-out path and standby.
`timescale 1ns / 1ps

module readout #(
    parameter int PIXELS = 8,
    parameter int RESET_CLOCKS = 32,
    // 96 us at 20 MHz. After a long standby the timer's stage-2 gates recharge from vss on about
    // 8 nA at ss_cold: with this wait the first time-out comes within 0.03 % of a settled one,
    // where 640 clocks left it 3 % long.
    parameter int WAKE_CLOCKS = 1920
) (
    input  logic                        clk,
    input  logic                        rst_n,
    input  logic                        en,
    input  logic [PIXELS-1:0]           req,
    input  logic                        tmo,
    input  logic                        cnt_en,
    input  logic                        tmo_en,
    input  logic                        hold,
    input  logic [1:0]                  n_sel,
    input  logic [1:0]                  tmo_sel,
    output logic                        bias_en,
    output logic [PIXELS-1:0]           rst,
    output logic                        tstart,
    output logic                        ev_valid,
    output logic [$clog2(PIXELS)-1:0]   ev_addr,
    output logic                        ev_frame,
    output logic                        ev_timeout
);

    localparam int ADDRESS_BITS = $clog2(PIXELS);
    localparam int MODE_BITS = 7;
    localparam int TIMER_BITS = $clog2(RESET_CLOCKS + 1);
    localparam int WAKE_BITS = $clog2(WAKE_CLOCKS + 1);

    typedef enum logic [2:0] {STANDBY, WAKE, GLOBAL_RESET, FRAME, HOLD} state_t;

    // RESET SYNCHRONISER
    // rst_n asserts at once and is released on clk, two flops later.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // INPUT SYNCHRONISERS
    // The mode pins are asynchronous too, so they pass two flops before any compare.
    logic [PIXELS-1:0]    req_meta, req_sync, req_last;
    logic                 tmo_meta, tmo_sync, tmo_last;
    logic [MODE_BITS-1:0] mode_meta, mode_sync, mode_last, mode_frame;
    logic                 en_meta, en_sync;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            req_meta  <= '0;
            req_sync  <= '0;
            tmo_meta  <= 1'b0;
            tmo_sync  <= 1'b0;
            mode_meta <= '0;
            mode_sync <= '0;
            mode_last <= '0;
            en_meta   <= 1'b0;
            en_sync   <= 1'b0;
        end else begin
            req_meta  <= req;
            req_sync  <= req_meta;
            tmo_meta  <= tmo;
            tmo_sync  <= tmo_meta;
            mode_meta <= {hold, cnt_en, tmo_en, n_sel, tmo_sel};
            mode_sync <= mode_meta;
            mode_last <= mode_sync;
            en_meta   <= en;
            en_sync   <= en_meta;
        end

    logic       hold_sync;
    logic       frame_cnt_en, frame_tmo_en;
    logic [1:0] frame_n_sel, frame_tmo_sel;

    assign hold_sync = mode_sync[6];
    assign {frame_cnt_en, frame_tmo_en, frame_n_sel, frame_tmo_sel} = mode_frame[5:0];

    // FRAME CONTROL
    state_t                state;
    logic [WAKE_BITS-1:0]  wake_count;
    logic [TIMER_BITS-1:0] reset_count;
    logic [PIXELS-1:0]     pending, granted;
    logic [3:0]            grants, timeouts;
    logic [TIMER_BITS-1:0] restart_count;
    logic                  framed;

    logic [PIXELS-1:0]       req_edge, winner;
    logic                    tmo_edge;
    logic [ADDRESS_BITS-1:0] winner_addr;
    logic                    mode_changed, count_done, timeout_done;

    assign framed       = frame_cnt_en | frame_tmo_en;
    assign req_edge     = req_sync & ~req_last;
    assign tmo_edge     = tmo_sync & ~tmo_last;
    assign mode_changed = mode_sync[5:0] != mode_frame[5:0];

    // Terminal counts compare with >= so that a lowered n_sel or tmo_sel can never be passed over.
    assign count_done   = frame_cnt_en && grants >= (4'd1 << frame_n_sel);
    assign timeout_done = frame_tmo_en && tmo_edge && (timeouts + 4'd1) >= (4'd1 << frame_tmo_sel);

    // fixed-priority arbiter, pixel 0 first
    always_comb begin
        winner      = '0;
        winner_addr = '0;
        for (int i = PIXELS - 1; i >= 0; i--)
            if (pending[i]) begin
                winner      = '0;
                winner[i]   = 1'b1;
                winner_addr = ADDRESS_BITS'(i);
            end
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state         <= STANDBY;
            wake_count    <= '0;
            reset_count   <= TIMER_BITS'(RESET_CLOCKS);
            mode_frame    <= '0;
            req_last      <= '0;
            tmo_last      <= 1'b0;
            pending       <= '0;
            granted       <= '0;
            grants        <= '0;
            timeouts      <= '0;
            restart_count <= '0;
            ev_valid      <= 1'b0;
            ev_addr       <= '0;
            ev_frame      <= 1'b0;
            ev_timeout    <= 1'b0;
        end else begin
            ev_valid   <= 1'b0;
            ev_frame   <= 1'b0;
            ev_timeout <= 1'b0;
            req_last   <= req_sync;
            tmo_last   <= tmo_sync;

            // Standby wins over every state and over hold. A frame that it cuts is dropped without
            // an ev_frame.
            if (!en_sync) begin
                state         <= STANDBY;
                pending       <= '0;
                granted       <= '0;
                grants        <= '0;
                timeouts      <= '0;
                restart_count <= '0;
            end else case (state)
                STANDBY: begin
                    state      <= WAKE;
                    wake_count <= WAKE_BITS'(WAKE_CLOCKS);
                end

                // The wait runs its full length under hold too, so that a short hold can't start
                // a frame before the reference has settled. The global reset takes up the hold.
                WAKE: begin
                    if (wake_count > 1) begin
                        wake_count <= wake_count - 1'b1;
                    end else begin
                        state       <= GLOBAL_RESET;
                        reset_count <= TIMER_BITS'(RESET_CLOCKS);
                    end
                end

                // Edges and pending requests are dropped here, so a request in flight when the frame
                // ended is never granted in the next one.
                GLOBAL_RESET: begin
                    pending       <= '0;
                    granted       <= '0;
                    grants        <= '0;
                    timeouts      <= '0;
                    restart_count <= '0;
                    if (hold_sync) begin
                        state <= HOLD;
                    end else if (mode_sync != mode_last) begin
                        reset_count <= TIMER_BITS'(RESET_CLOCKS);
                    end else if (reset_count > 1) begin
                        reset_count <= reset_count - 1'b1;
                    end else begin
                        state      <= FRAME;
                        mode_frame <= mode_sync;
                    end
                end

                FRAME: begin
                    if (restart_count != 0)
                        restart_count <= restart_count - 1'b1;

                    if (hold_sync) begin
                        state <= HOLD;
                    end else if (mode_changed || count_done || timeout_done) begin
                        state       <= GLOBAL_RESET;
                        reset_count <= TIMER_BITS'(RESET_CLOCKS);
                        ev_frame    <= 1'b1;
                        ev_timeout  <= timeout_done && !mode_changed;
                    end else begin
                        pending <= (pending | req_edge) & ~winner;
                        if (|winner) begin
                            ev_valid <= 1'b1;
                            ev_addr  <= winner_addr;
                            if (framed) granted <= granted | winner;
                            if (grants != 4'hf) grants <= grants + 1'b1;
                        end
                        if (frame_tmo_en && tmo_edge) begin
                            timeouts      <= timeouts + 1'b1;
                            restart_count <= TIMER_BITS'(RESET_CLOCKS);
                        end
                    end
                end

                HOLD: begin
                    pending       <= '0;
                    granted       <= '0;
                    grants        <= '0;
                    timeouts      <= '0;
                    restart_count <= '0;
                    if (!hold_sync) begin
                        state       <= GLOBAL_RESET;
                        reset_count <= TIMER_BITS'(RESET_CLOCKS);
                    end
                end

                default: state <= STANDBY;
            endcase
        end

    // OUTPUTS
    // Registered, so that no glitch of the next-state logic reaches a pixel or the timer. A granted
    // pixel stays in reset for the rest of a framed mode's frame. The timer is parked while the
    // time-out is off.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            bias_en <= 1'b0;
            rst     <= '1;
            tstart  <= 1'b1;
        end else begin
            bias_en <= state != STANDBY;
            rst     <= (state == FRAME) ? granted : '1;
            tstart  <= state != FRAME || !frame_tmo_en || restart_count != 0;
        end

endmodule
