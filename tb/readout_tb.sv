// Self-checking testbench of the readout against its reference model.
`timescale 1ns / 1ps

// STRIDE_CLOCKS = 1 takes every en pulse length (make logic-full).
module readout_tb #(
    parameter int STRIDE_CLOCKS = 37,
    parameter int MAX_CYCLES = 4_000_000
);

    localparam int WINDOW = 32;
    localparam real STEP_NS = 9.974;
    localparam int STEPS_PER_CLOCK = 5;
    localparam int SEGMENTS = 200;

    // CLOCK AND PINS
    logic clk = 1'b0;
    always #25 clk = ~clk;

    logic       rst_n;
    logic       en;
    logic [7:0] req;
    logic       tmo = 1'b0;
    logic       cnt_en, tmo_en, hold;
    logic [1:0] n_sel, tmo_sel;

    logic       bias_en, model_bias_en;
    logic [7:0] rst, model_rst;
    logic       tstart, model_tstart;
    logic       ev_valid, model_ev_valid;
    logic [2:0] ev_addr, model_ev_addr;
    logic       ev_frame, model_ev_frame;
    logic       ev_timeout, model_ev_timeout;

    readout dut (
        .clk, .rst_n, .en, .req, .tmo, .cnt_en, .tmo_en, .hold, .n_sel, .tmo_sel,
        .bias_en, .rst, .tstart, .ev_valid, .ev_addr, .ev_frame, .ev_timeout
    );

    // The wait is read from the RTL, so that the bench holds for any WAKE_CLOCKS.
    int wake_clocks = dut.WAKE_CLOCKS;

    readout_model model (
        .clk, .rst_n, .wake_clocks, .en, .req, .tmo, .cnt_en, .tmo_en, .hold, .n_sel, .tmo_sel,
        .bias_en(model_bias_en), .rst(model_rst), .tstart(model_tstart),
        .ev_valid(model_ev_valid), .ev_addr(model_ev_addr), .ev_frame(model_ev_frame),
        .ev_timeout(model_ev_timeout)
    );

    // FAILURE COUNT
    // Model mismatches and broken rules are counted alike and printed apart, so that a run of
    // mismatches can't hide the first broken rule.
    int failures = 0;
    int printed_rules = 0, printed_mismatches = 0;

    task automatic fail(input string what);
        failures++;
        if (printed_rules < 40) begin
            printed_rules++;
            $display("FAIL %0.3f us: %s", $realtime / 1000.0, what);
        end
    endtask

    task automatic mismatch(input string what);
        failures++;
        if (printed_mismatches < 20) begin
            printed_mismatches++;
            $display("MISMATCH %0.3f us: %s", $realtime / 1000.0, what);
        end
    endtask

    // MODEL COMPARISON
    // at the falling edge, every output being registered
    int cycles = 0;

    always @(negedge clk) begin
        cycles++;
        if (cycles > MAX_CYCLES) $fatal(1, "watchdog: the bench ran past %0d clocks", MAX_CYCLES);

        if (bias_en !== model_bias_en)
            mismatch($sformatf("bias_en %b, model %b", bias_en, model_bias_en));
        if (rst !== model_rst)
            mismatch($sformatf("rst %b, model %b", rst, model_rst));
        if (tstart !== model_tstart)
            mismatch($sformatf("tstart %b, model %b", tstart, model_tstart));
        if (ev_valid !== model_ev_valid)
            mismatch($sformatf("ev_valid %b, model %b", ev_valid, model_ev_valid));
        else if (ev_valid && ev_addr !== model_ev_addr)
            mismatch($sformatf("ev_addr %0d, model %0d", ev_addr, model_ev_addr));
        if (ev_frame !== model_ev_frame)
            mismatch($sformatf("ev_frame %b, model %b", ev_frame, model_ev_frame));
        if (ev_timeout !== model_ev_timeout)
            mismatch($sformatf("ev_timeout %b, model %b", ev_timeout, model_ev_timeout));
    end

    // MONITORS
    // rules of every mode, on the RTL alone
    int   frames = 0, timeouts = 0, grants = 0, wakes = 0;
    int   window_due = 0;
    int   wake_due = 0;
    logic bias_last = 1'b0;

    // grants of the frame that ended last, read one step after its ev_frame
    int         frame_grants = 0, last_frame_grants = 0;
    logic [7:0] frame_mask = '0, last_frame_mask = '0;

    always @(negedge clk) begin
        if (ev_valid) begin
            grants++;
            frame_grants++;
            frame_mask[ev_addr] = 1'b1;
        end
        if (ev_frame || !rst_n || !bias_en) begin
            last_frame_grants = frame_grants;
            last_frame_mask   = frame_mask;
            frame_grants      = 0;
            frame_mask        = '0;
        end
        if (ev_frame) frames++;
        if (ev_timeout) timeouts++;

        if (ev_valid && ev_frame)
            fail("grant and frame end in one clock");
        if (ev_timeout && !ev_frame)
            fail("time-out without a frame end");
        if (ev_valid && rst[ev_addr])
            fail($sformatf("pixel %0d granted while held in reset", ev_addr));

        if (window_due > 0) begin
            if (rst !== 8'hff || tstart !== 1'b1)
                fail($sformatf("global reset cut short, %0d clocks left", window_due));
            window_due--;
        end
        if (ev_frame) window_due = WINDOW;

        // standby and wake-up
        if (bias_en !== 1'b1 && (framing() || ev_valid || ev_frame || ev_timeout))
            fail("frame or event with the line in standby");
        if (bias_en === 1'b1 && bias_last !== 1'b1) begin
            wakes++;
            wake_due = wake_clocks + WINDOW;
        end
        if (bias_en !== 1'b1) wake_due = 0;
        if (wake_due > 0) begin
            if (framing() || ev_valid || ev_frame)
                fail($sformatf("wake-up cut short, %0d clocks left", wake_due));
            wake_due--;
        end
        bias_last = bias_en;
    end

    // PIXELS AND TIMER
    // Both step at 9.974 ns from an odd picosecond, and every directed change also lands on an
    // odd picosecond, so no input ever changes on a clock edge and the RTL and the model sample
    // the same values. A pixel integrates only while its rst is low and not firing. The timer
    // holds tmo high once it has expired, until tstart precharges it again.
    int         pixel_period [8];  // mean clocks between firings, 0 for a dark pixel
    int         pixel_due    [8];  // steps to integrate before the next firing
    int         pixel_level  [8];
    int         pulse_left   [8];
    int         shot_left    [8];
    logic [7:0] fired = '0;
    logic [7:0] shot = '0;
    int         timer_due = 1000;   // steps
    int         timer_level = 0;
    int         stim_seed = 17;

    assign req = fired | shot;

    // clock of each pixel's last rising request, and clocks of tmo high, at the falling edge
    int         rise_cycle [8];
    logic [7:0] req_was = '0;
    int         tmo_age = 0;

    always @(negedge clk) begin
        for (int i = 0; i < 8; i++)
            if (req[i] && !req_was[i]) rise_cycle[i] = cycles;
        req_was = req;
        tmo_age = tmo ? tmo_age + 1 : 0;
    end

    function automatic int stim_draw(input int low, input int high);
        return low + {$random(stim_seed)} % (high - low + 1);
    endfunction

    function automatic int period_steps(input int clocks);
        return clocks * STEPS_PER_CLOCK * stim_draw(75, 125) / 100;
    endfunction

    task automatic step();
        for (int i = 0; i < 8; i++) begin
            if (shot_left[i] > 0) begin
                shot_left[i] = shot_left[i] - 1;
                if (shot_left[i] == 0) shot[i] = 1'b0;
            end

            if (pulse_left[i] > 0) begin
                pulse_left[i] = pulse_left[i] - 1;
                if (pulse_left[i] == 0) fired[i] = 1'b0;
            end else if (rst[i] !== 1'b0 || pixel_period[i] == 0) begin
                pixel_level[i] = 0;
            end else begin
                pixel_level[i] = pixel_level[i] + 1;
                if (pixel_level[i] >= pixel_due[i]) begin
                    fired[i]       = 1'b1;
                    pulse_left[i]  = stim_draw(13, 30);
                    pixel_level[i] = 0;
                    pixel_due[i]   = period_steps(pixel_period[i]);
                end
            end
        end

        if (tstart !== 1'b0) begin
            timer_level = 0;
            tmo         = 1'b0;
        end else if (!tmo && ++timer_level >= timer_due) begin
            tmo = 1'b1;
        end
    endtask

    initial begin
        for (int i = 0; i < 8; i++) begin
            pixel_period[i] = 0;
            pixel_due[i]    = 1;
            pixel_level[i]  = 0;
            pulse_left[i]   = 0;
            shot_left[i]    = 0;
            rise_cycle[i]   = -1000;
        end
        #3.217;
        forever begin
            step();
            #(STEP_NS);
        end
    end

    // STIMULUS HELPERS
    int test_seed = 20;

    function automatic int draw(input int low, input int high);
        return low + {$random(test_seed)} % (high - low + 1);
    endfunction

    // lands on a random odd picosecond inside the clock after the next rising edge
    task automatic off_edge();
        @(posedge clk);
        #((2 * draw(0, 24_999) + 1) * 0.001);
    endtask

    task automatic set_pins(input logic [6:0] value);
        {hold, cnt_en, tmo_en, n_sel, tmo_sel} = value;
    endtask

    function automatic logic [6:0] pins();
        return {hold, cnt_en, tmo_en, n_sel, tmo_sel};
    endfunction

    function automatic logic [6:0] mode(input logic cnt, input logic tmo_on, input int n,
                                        input int sel);
        return {1'b0, cnt, tmo_on, 2'(n), 2'(sel)};
    endfunction

    task automatic dark();
        for (int i = 0; i < 8; i++) pixel_period[i] = 0;
    endtask

    task automatic light(input int low, input int high);
        for (int i = 0; i < 8; i++) begin
            pixel_period[i] = draw(0, 3) == 0 ? 0 : draw(low, high);
            pixel_due[i]    = pixel_period[i] * STEPS_PER_CLOCK * draw(75, 125) / 100;
        end
    endtask

    task automatic set_timer(input int clocks);
        timer_due = clocks * STEPS_PER_CLOCK;
    endtask

    function automatic real timer_clocks();
        return timer_due * STEP_NS / 50.0;
    endfunction

    // a request pulse of 150 to 300 ns from the pixel, whatever its rst
    task automatic shoot(input int pixel);
        shot[pixel]      = 1'b1;
        shot_left[pixel] = draw(15, 30);
    endtask

    function automatic logic framing();
        return rst !== 8'hff || tstart !== 1'b1;
    endfunction

    // waits at falling edges for the first clock of a frame
    task automatic wait_frame_start(input int limit, input string label);
        for (int c = 0; c < limit; c++) begin
            @(negedge clk);
            if (framing()) return;
        end
        fail($sformatf("%s: no frame started within %0d clocks", label, limit));
    endtask

    task automatic wait_event(input int limit, input string label, output logic found);
        found = 1'b0;
        for (int c = 0; c < limit && !found; c++) begin
            @(negedge clk);
            found = ev_valid || ev_frame;
        end
        if (!found) fail($sformatf("%s: no event within %0d clocks", label, limit));
    endtask

    // rst_n low for a few clocks while the pins take their new value, then the first frame
    task automatic restart(input logic [6:0] value);
        off_edge();
        rst_n = 1'b0;
        set_pins(value);
        repeat (draw(1, 4)) @(posedge clk);
        off_edge();
        rst_n = 1'b1;
        wait_frame_start(wake_clocks + WINDOW + 12, "restart");
    endtask

    // STANDBY HELPERS
    // A spare pixel is dark, has not risen for 30 clocks and is not held in reset by its own grant,
    // so that its request obeys the rules of the pixel model above.
    function automatic int spare_pixel();
        int first, pixel;

        first = draw(0, 7);
        for (int k = 0; k < 8; k++) begin
            pixel = (first + k) % 8;
            if (pixel_period[pixel] == 0 && !req[pixel] && cycles - rise_cycle[pixel] > 30
                && !(framing() && rst[pixel] !== 1'b0))
                return pixel;
        end
        return -1;
    endfunction

    task automatic shoot_spare();
        int pixel;

        pixel = spare_pixel();
        if (pixel >= 0) shoot(pixel);
    endtask

    // Inverts en in clock `delay` from now and, for a length above zero, restores it `length`
    // clocks later. A spare pixel fires in a clock from three before to three after each change,
    // where the clocks allow, and the mode pins take `new_pins` in clock `pin_clock` (none if
    // negative). Clock 0 is the one after the next rising edge.
    task automatic toggle_en(input int delay, input int length, input int pin_clock,
                             input logic [6:0] new_pins);
        int first_shot, second_shot, last;

        first_shot  = delay + draw(-3, 3);
        second_shot = length > 0 ? delay + length + draw(-3, 3) : -1;
        last        = delay + length + 3;
        if (pin_clock > last) last = pin_clock;

        for (int c = 0; c <= last; c++) begin
            off_edge();
            if (c == delay || (length > 0 && c == delay + length)) en = ~en;
            if (c == first_shot || c == second_shot) shoot_spare();
            if (c == pin_clock) set_pins(new_pins);
        end
    endtask

    // Waits at falling edges until tmo is due `lead` clocks from now, or has been high for -lead
    // clocks, or `limit` clocks have passed. The check runs 1 ns after the edge, once tmo_age has
    // been counted.
    task automatic await_timer(input int lead, input int limit);
        for (int c = 0; c < limit; c++) begin
            @(negedge clk);
            #1;
            if (lead >= 0 && !tmo && tstart === 1'b0 && timer_due - timer_level <= 5 * lead + 4)
                return;
            if (lead < 0 && tmo_age >= -lead) return;
        end
    endtask

    task automatic wait_standby(input string label);
        for (int c = 0; c < 8; c++) begin
            @(negedge clk);
            if (bias_en === 1'b0) return;
        end
        fail($sformatf("%s: bias_en still high after en fell", label));
    endtask

    function automatic logic [6:0] random_mode();
        return mode(draw(0, 1), draw(0, 1), draw(0, 3), draw(0, 3));
    endfunction

    // Follows a frame that must end by its time-out from its first clock: 2^sel timer periods,
    // each restart adding the 32 clk of tstart and at most 5 clk of synchronisers.
    task automatic check_timeout_frame(input int sel, input logic pixels_lit, input string label);
        int   periods, restarts, clocks, events, limit;
        real  shortest, longest;
        logic last_tstart, ended;

        periods     = 1 << sel;
        shortest    = periods * timer_clocks() + (periods - 1) * WINDOW;
        longest     = periods * (timer_clocks() + WINDOW + 5);
        limit       = $rtoi(longest) + 100;
        restarts    = 0;
        events      = 0;
        last_tstart = tstart;
        ended       = 1'b0;
        clocks      = 0;

        while (!ended && clocks < limit) begin
            @(negedge clk);
            clocks++;
            if (tstart && !last_tstart) restarts++;
            last_tstart = tstart;
            if (ev_valid) events++;
            ended = ev_frame;
        end

        if (!ended) begin
            fail($sformatf("%s: no frame end within %0d clocks", label, limit));
            return;
        end
        if (!ev_timeout)
            fail($sformatf("%s: frame ended without a time-out", label));
        if (restarts != periods - 1)
            fail($sformatf("%s: %0d timer restarts, not %0d", label, restarts, periods - 1));
        if (clocks < shortest || clocks > longest)
            fail($sformatf("%s: time-out after %0d clocks, not %0.0f to %0.0f", label, clocks,
                           shortest, longest));
        if (!pixels_lit && events != 0)
            fail($sformatf("%s: %0d grants in a dark frame", label, events));
        $display("%s: time-out after %0d clocks (timer %0.1f clocks, %0d restarts)", label, clocks,
                 timer_clocks(), restarts);
    endtask

    // R1: TIMER RESTARTS
    // dark line, with and without cnt_en
    task automatic case_timer();
        for (int sel = 0; sel < 4; sel++)
            for (int counting = 1; counting >= 0; counting--) begin
                dark();
                set_timer(draw(150, 400));
                restart(mode(counting, 1'b1, draw(0, 3), sel));
                check_timeout_frame(sel, 1'b0,
                                    $sformatf("R1 tmo_sel %0d cnt_en %0d", sel, counting));
                repeat (WINDOW + 10) @(negedge clk);
            end
    endtask

    // R4, S2: A PIN CHANGE ON EVERY CLOCK OF THE GLOBAL RESET
    // A frame of one grant opens the window, one pin is flipped in its clock `phase`, and rst and
    // tstart must then stay high for 32 clocks after the change has passed its flops.
    task automatic case_pin_phases();
        logic found;
        int   pixel, held;

        for (int bit_index = 0; bit_index < 7; bit_index++)
            for (int phase = 0; phase < WINDOW + 2; phase++) begin
                dark();
                set_timer(draw(60, 120));
                restart(mode(1'b1, 1'b0, 0, draw(0, 3)));
                pixel = draw(0, 7);
                off_edge();
                shoot(pixel);
                found = 1'b0;
                for (int c = 0; c < 20 && !found; c++) begin
                    @(negedge clk);
                    found = ev_frame;
                end
                if (!found) begin
                    fail($sformatf("S2 pin %0d phase %0d: one grant did not end the frame",
                                   bit_index, phase));
                    continue;
                end

                repeat (phase) @(posedge clk);
                off_edge();
                set_pins(pins() ^ (7'd1 << bit_index));

                if (bit_index == 6) begin
                    held = draw(4, 40);
                    for (int c = 0; c < held; c++) begin
                        @(negedge clk);
                        if (c >= 4 && (framing() || ev_valid || ev_frame))
                            fail($sformatf("S2 hold phase %0d: frame or event during hold", phase));
                    end
                    off_edge();
                    hold = 1'b0;
                end

                repeat (4) @(negedge clk);
                for (int c = 0; c < WINDOW - 1; c++) begin
                    @(negedge clk);
                    if (framing() || ev_valid)
                        fail($sformatf("S2 pin %0d phase %0d: window ended %0d clocks after %s",
                                       bit_index, phase, c + 4, "the change"));
                end
                wait_frame_start(10, $sformatf("S2 pin %0d phase %0d", bit_index, phase));

                // the new mode is in use from here on
                light(30, 200);
                repeat (draw(20, 200)) @(negedge clk);
            end
        $display("S2: pin changes in every clock of the window done");
    endtask

    // R4: TWO PIXELS IN ONE CLOCK AT THE LAST GRANT
    // With n_sel = 3 a frame needs nine pixels, so the pair case runs at n_sel 0 to 2.
    task automatic case_last_pair();
        int   order [8];
        int   first, second, early, spare, wanted, swap, swap_with, offset_a, offset_b;
        logic found;

        for (int n = 0; n < 3; n++)
            for (int trial = 0; trial < 12; trial++) begin
                wanted = 1 << n;
                dark();
                restart(mode(1'b1, 1'b0, n, draw(0, 3)));

                for (int i = 0; i < 8; i++) order[i] = i;
                for (int i = 7; i > 0; i--) begin
                    swap_with        = draw(0, i);
                    swap             = order[i];
                    order[i]         = order[swap_with];
                    order[swap_with] = swap;
                end

                // count 2^n - 1 first
                for (int i = 0; i < wanted - 1; i++) begin
                    repeat (draw(2, 10)) @(posedge clk);
                    off_edge();
                    shoot(order[i]);
                end
                repeat (12) @(negedge clk);

                // the pair, both edges between the same two clock edges
                first    = order[wanted - 1] < order[wanted] ? order[wanted - 1] : order[wanted];
                second   = order[wanted - 1] < order[wanted] ? order[wanted] : order[wanted - 1];
                early    = draw(0, 1) ? first : second;
                spare    = order[wanted + 1];
                offset_a = 2 * draw(0, 24_999) + 1;
                offset_b = 2 * draw(0, 24_999) + 1;
                if (offset_b < offset_a) {offset_a, offset_b} = {offset_b, offset_a};
                @(posedge clk);
                #(offset_a * 0.001);
                shoot(early);
                #((offset_b - offset_a) * 0.001);
                shoot(first + second - early);

                found = 1'b0;
                for (int c = 0; c < 20 && !found; c++) begin
                    @(negedge clk);
                    found = ev_frame;
                end
                #1;
                if (!found)
                    fail($sformatf("R4 n_sel %0d pair %0d,%0d: the frame did not end", n, first,
                                   second));
                else if (last_frame_grants != wanted || !last_frame_mask[first]
                         || last_frame_mask[second])
                    fail($sformatf("R4 n_sel %0d pair %0d,%0d: %0d grants, pixels %b",
                                   n, first, second, last_frame_grants, last_frame_mask));

                // the next frame's first grant belongs to a new request
                wait_frame_start(WINDOW + 8, "R4 pair");
                repeat (draw(2, 12)) begin
                    @(negedge clk);
                    if (ev_valid || ev_frame)
                        fail($sformatf("R4 n_sel %0d: event %0d in the next frame before a request",
                                       n, ev_addr));
                end
                off_edge();
                shoot(spare);
                wait_event(20, "R4 next frame", found);
                if (found && (!ev_valid || ev_addr != spare))
                    fail($sformatf("R4 n_sel %0d: next frame began with %0s %0d, not pixel %0d",
                                   n, ev_valid ? "pixel" : "a frame end", ev_addr, spare));
            end
        $display("R4: pair at the last grant done");
    endtask

    // R4: LIVE PIN CHANGES
    // Lowering n_sel past the count, and dropping cnt_en with pixels held, must end the frame.
    task automatic case_live_changes();
        logic found;
        int   granted;

        for (int trial = 0; trial < 8; trial++) begin
            dark();
            restart(mode(1'b1, 1'b0, 3, 0));
            granted = draw(2, 6);
            for (int i = 0; i < granted; i++) begin
                repeat (draw(2, 6)) @(posedge clk);
                off_edge();
                shoot(i);
            end
            repeat (12) @(negedge clk);
            off_edge();
            if (trial % 2 == 0) n_sel = 2'(draw(0, 1));
            else cnt_en = 1'b0;

            found = 1'b0;
            for (int c = 0; c < 6 && !found; c++) begin
                @(negedge clk);
                found = ev_frame;
            end
            if (!found)
                fail($sformatf("R4 live change %0d: the frame did not end", trial));

            wait_frame_start(WINDOW + 8, "R4 live change");
            if (rst !== 8'h00)
                fail($sformatf("R4 live change %0d: rst %b after the window", trial, rst));
            light(30, 300);
            repeat (draw(200, 600)) @(negedge clk);
        end
        $display("R4: live pin changes done");
    endtask

    // R10: HOLD IN THE MIDDLE OF A TIMED FRAME
    task automatic case_hold();
        int   sel, held;
        logic counting;

        for (int trial = 0; trial < 8; trial++) begin
            sel      = trial % 4;
            counting = trial < 4;
            if (counting) dark();
            else light(40, 400);
            set_timer(draw(100, 300));
            restart(mode(counting, 1'b1, 3, sel));

            repeat (draw(10, (1 << sel) * $rtoi(timer_clocks()))) @(posedge clk);
            off_edge();
            hold = 1'b1;
            held = 3 * (1 << sel) * ($rtoi(timer_clocks()) + WINDOW);
            for (int c = 0; c < held; c++) begin
                @(negedge clk);
                if (c >= 4 && (framing() || ev_valid || ev_frame))
                    fail($sformatf("R10 trial %0d: frame or event during hold", trial));
            end

            off_edge();
            hold = 1'b0;
            for (int c = 0; c < WINDOW + 3; c++) begin
                @(negedge clk);
                if (framing() || ev_valid || ev_frame)
                    fail($sformatf("R10 trial %0d: window after hold ended after %0d clocks",
                                   trial, c));
            end
            wait_frame_start(10, "R10");
            check_timeout_frame(sel, !counting, $sformatf("R10 hold tmo_sel %0d cnt_en %0d",
                                                          sel, counting));
        end
    endtask

    // PULSE LENGTHS
    // Every length up to EDGE_CLOCKS and from EDGE_CLOCKS before the end of the wait to past the
    // global reset, and every STRIDE_CLOCKS between. A sweep of every length costs the square of
    // the wait, 9 million clocks at 1920, and the middle of the wait only counts down, so the
    // whole sweep is a record outside CI.
    localparam int EDGE_CLOCKS = 96;

    function automatic int next_length(input int length);
        int late;

        late = wake_clocks - EDGE_CLOCKS;
        if (length < EDGE_CLOCKS || length >= late) return length + 1;
        return length + STRIDE_CLOCKS < late ? length + STRIDE_CLOCKS : late;
    endfunction

    // STANDBY: EN HIGH FOR EVERY LENGTH
    // From standby, en is high for 1 clock up to past the wait and the global reset, so it falls
    // in every clock of the start and end of the wait, of the window after it and of the first
    // frame, and in the middle of the wait at the stride. Some trials run under hold.
    task automatic case_wake_pulses();
        int longest, trials;

        longest = wake_clocks + WINDOW + 16;
        trials  = 0;
        off_edge();
        en = 1'b0;
        wait_standby("wake pulses");

        for (int length = 1; length <= longest; length = next_length(length)) begin
            trials++;
            light(30, 300);
            set_timer(draw(20, 200));
            set_pins(random_mode() | (draw(0, 7) == 0 ? 7'h40 : 7'h00));
            repeat (draw(0, 4)) @(posedge clk);
            toggle_en(draw(0, 2), length, -1, '0);
            wait_standby($sformatf("wake pulse %0d", length));
        end

        off_edge();
        hold = 1'b0;
        en   = 1'b1;
        wait_frame_start(wake_clocks + WINDOW + 12, "wake pulses");
        $display("standby: en high for 1 to %0d clocks done, %0d lengths", longest, trials);
    endtask

    // STANDBY: EN LOW FOR EVERY LENGTH
    // From a running frame, en falls for 1 clock up to past the wait, at the lengths above, with
    // the mode pins changed in standby. In timed frames a time-out edge comes within three clocks
    // of the fall. No event may come in the first 10 clocks of the frame after wake-up, because
    // no lit pixel or timer can fire that early.
    task automatic case_sleep_pulses();
        int         longest, delay, trials;
        logic [6:0] next_mode;
        logic       found;

        longest = wake_clocks + WINDOW + 16;
        trials  = 0;
        for (int length = 1; length <= longest; length = next_length(length)) begin
            trials++;
            light(30, 300);
            set_timer(draw(20, 120));
            repeat (draw(0, 40)) @(posedge clk);
            if (tmo_en) await_timer(draw(-3, 3), 400);

            next_mode = random_mode();
            delay     = draw(0, 2);
            toggle_en(delay, length, delay + draw(0, length - 1), next_mode);

            wait_frame_start(wake_clocks + WINDOW + 12, $sformatf("sleep pulse %0d", length));
            found = 1'b0;
            for (int c = 0; c < 10 && !found; c++) begin
                @(negedge clk);
                found = ev_valid || ev_frame;
                if (found)
                    fail($sformatf("sleep pulse %0d: event %0d clocks into the first frame",
                                   length, c));
            end
        end
        $display("standby: en low for 1 to %0d clocks done, %0d lengths", longest, trials);
    endtask

    // STANDBY: EN FALLING ON EVERY CLOCK OF THE GLOBAL RESET
    // A dark frame ends by one grant or by its time-out, and en falls `phase` clocks after the
    // request or the time-out edge, from before the frame end to past the window.
    task automatic case_window_phases();
        int pixel;

        for (int phase = 0; phase < WINDOW + 10; phase++)
            for (int timed = 0; timed < 2; timed++) begin
                dark();
                set_timer(timed ? draw(20, 60) : draw(100, 200));
                set_pins(timed ? mode(1'b0, 1'b1, draw(0, 3), 0)
                               : mode(1'b1, draw(0, 1), 0, draw(0, 3)));
                repeat (WINDOW + 8) @(posedge clk);
                wait_frame_start(wake_clocks + WINDOW + 12, "window phases");

                if (timed) begin
                    await_timer(0, 400);
                end else begin
                    pixel = spare_pixel();
                    off_edge();
                    if (pixel >= 0) shoot(pixel);
                end
                toggle_en(phase, draw(1, 40), -1, '0);
                wait_frame_start(wake_clocks + WINDOW + 12,
                                 $sformatf("window phase %0d timed %0d", phase, timed));
            end
        $display("standby: en falling in every clock of the window done");
    endtask

    // STANDBY AND HOLD
    // en low wins over hold, and a hold raised during the wait does not shorten it:
    //   0: en falls and rises under hold, and the line comes up into hold
    //   1: hold is dropped during standby
    //   2: hold is raised during standby
    //   3: hold is raised and dropped during the wait, or raised at its end
    //   4: hold and en change within three clocks of each other
    task automatic case_standby_hold();
        int         variant, length, delay, held;
        logic [6:0] running;

        for (int trial = 0; trial < 40; trial++) begin
            variant = trial % 5;
            light(30, 300);
            set_timer(draw(20, 200));
            running = random_mode();
            length  = draw(1, 80);
            delay   = draw(0, 3);
            repeat (draw(0, 30)) @(posedge clk);

            case (variant)
                0: begin
                    off_edge();
                    hold = 1'b1;
                    repeat (draw(5, 40)) @(posedge clk);
                    toggle_en(delay, length, -1, '0);
                end
                1: begin
                    off_edge();
                    hold = 1'b1;
                    repeat (draw(5, 40)) @(posedge clk);
                    toggle_en(delay, length, delay + draw(0, length - 1), running);
                end
                2: toggle_en(delay, length, delay + draw(0, length - 1), running | 7'h40);
                3: begin
                    toggle_en(delay, length, -1, '0);
                    if (draw(0, 1)) begin
                        repeat (draw(0, wake_clocks - 40)) @(posedge clk);
                        off_edge();
                        hold = 1'b1;
                        repeat (draw(1, 20)) @(posedge clk);
                        off_edge();
                        hold = 1'b0;
                    end else begin
                        repeat (wake_clocks - 8 + draw(0, 12)) @(posedge clk);
                        off_edge();
                        hold = 1'b1;
                    end
                end
                default: toggle_en(4, length, 4 + draw(-3, 3), running | 7'h40);
            endcase

            // a line woken under hold stays biased and idle
            if (hold) begin
                held = wake_clocks + WINDOW + draw(10, 60);
                for (int c = 0; c < held; c++) @(negedge clk);
                if (bias_en !== 1'b1 || framing())
                    fail($sformatf("standby hold %0d: bias_en %b, rst %b, tstart %b under hold",
                                   trial, bias_en, rst, tstart));
                off_edge();
                hold = 1'b0;
            end
            wait_frame_start(wake_clocks + WINDOW + 12, $sformatf("standby hold %0d", trial));
        end
        $display("standby: hold and en done");
    endtask

    // RANDOM TRAFFIC
    // Pins change one at a time, in windows and in frames, with an occasional hold, rst_n or en
    // pulse.
    task automatic case_random();
        logic [6:0] target, now;
        int         length, sleeps;

        sleeps = 0;

        for (int segment = 0; segment < SEGMENTS; segment++) begin
            light(30, 600);
            set_timer(draw(60, 400));
            target = {draw(0, 15) == 0, 6'(draw(0, 63))};
            if (draw(0, 3) == 0) target[5:4] = 2'b00;

            if (draw(0, 19) == 0) begin
                off_edge();
                rst_n = 1'b0;
                repeat (draw(0, 4)) begin
                    off_edge();
                    set_pins(7'(draw(0, 127)));
                end
                off_edge();
                rst_n = 1'b1;
            end

            for (int b = 0; b < 7; b++) begin
                now = pins();
                if (target[b] != now[b]) begin
                    repeat (draw(0, 3)) @(posedge clk);
                    off_edge();
                    set_pins(now ^ (7'd1 << b));
                end
            end

            length = draw(100, 1400);
            if (draw(0, 9) == 0) begin
                sleeps++;
                toggle_en(draw(0, length), draw(1, wake_clocks + 100), -1, '0);
            end else begin
                repeat (length) @(posedge clk);
            end
        end
        $display("random traffic: %0d segments, %0d en pulses", SEGMENTS, sleeps);
    endtask

    // RUN
    initial begin
        rst_n = 1'b0;
        en    = 1'b1;
        set_pins(7'd0);
        #1.001;

        case_timer();
        case_pin_phases();
        case_last_pair();
        case_live_changes();
        case_hold();
        case_wake_pulses();
        case_sleep_pulses();
        case_window_phases();
        case_standby_hold();
        case_random();

        off_edge();
        hold = 1'b0;
        en   = 1'b1;
        repeat (200) @(negedge clk);
        $display("%0d clocks, %0d frames, %0d time-outs, %0d grants, %0d wake-ups", cycles,
                 frames, timeouts, grants, wakes);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
