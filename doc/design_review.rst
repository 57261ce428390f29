Design review
=============

The plan of sunline was reviewed before any circuit was designed, by reviewers who had only
the requirements and the plan, and a second reading of the plan later added two cases (S1, S2).
Every case below changed the plan or the design. No limit of the specification was eased.
The last column says what covers each case now, and what is still pending, with the reason.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The timer restarted only at a global reset. With tmo_sel of 1 or more, tmo stays high
       after the first period, the count stops at one and a dark frame never times out.
     - high
     - Each synchronised tmo edge below the count pulses tstart alone for 32 clk, so the
       time-out with tmo_sel = n is 2^n (T + 1.6 us).
     - tfns bench, dark scene at tmo_sel = 1, at every corner (rows function_typ and function).
       Logic bench case ``case_timer`` (row logic_bench), whose timer model holds tmo high
       until tstart, at tmo_sel 0 to 3 with and without cnt_en.
   * - R2
     - At the operating point a lit pd sits near 0 V with the comparator tripped and an
       edge-timed one-shot idle, so no spike ever comes. tmo is high at t = 0 because C_t was
       never precharged, and the readout issued no first global reset.
     - high
     - The one-shot is set by the comparator's level. The readout holds rst and tstart while
       rst_n is low and starts with a global reset. Benches hold rst through the operating point.
     - pixel bench figure low_start_fires (own row pixel_low_start); tfns starts from rst_n low.
   * - R3
     - The 5T OTA's low level is only V_GS below vref (about 0.8 V at ff_hot), above a plain
       inverter's threshold, so the pixel never fires; at tt it parks near the threshold and
       draws microamps of crowbar current.
     - high
     - The second stage is an inverter starved by an nbias sink, its PMOS matched to the OTA
       load, in the pixel and in the timer.
     - function and linearity rows at ff_hot; power row.
   * - R4
     - Mode pins used live with "==" terminal counts: lowering n_sel past the count, or
       dropping cnt_en with pixels held, leaves the line dead, and a request in flight at the
       terminal count is granted first in the next frame.
     - high
     - Modes are sampled at the end of each global reset, a pin change starts a global reset,
       terminal counts compare with >=, and edges and pending flags are cleared with grants
       blocked during the global reset.
     - Implemented in the readout RTL. Logic bench (row logic_bench): ``case_pin_phases``
       flips every pin in every clock of the window, ``case_last_pair`` fires two pixels in one
       clock at count 2^n - 1 for n_sel 0 to 2 (n_sel = 3 would need nine pixels),
       ``case_live_changes`` lowers n_sel past the count and drops cnt_en with pixels held,
       and ``case_random`` changes pins at random times, also while rst_n is low.
   * - R5
     - An edge-timed one-shot is cut short by its own reset (pd rises above vref in ns), so req
       lasts about 25 ns at ff_hot and the 20 MHz readout misses half of the requests.
     - high
     - The pulse is latched and held for at least t_os and until the comparator has recovered,
       with t_os of at least 120 ns at ff_hot.
     - pixel bench figure req_ns (own row pixel_req_width) at every corner; function row.
   * - R6
     - The OTA lags a slow ramp by C_o/g_o, about 0.4 us, so with t_os the dead time was 0.5
       to 0.6 us and the linearity margin was gone.
     - medium
     - Dead time t_os + t_cmp at most 0.5 us at 20 nA at every corner, OTA output load at most
       5 fF.
     - pixel bench figure dead_ns (own row pixel_dead_time) on the extracted unit; linearity
       row. The extracted wiring broke this budget until the tail was tripled
       (``doc/failures.md``).
   * - R7
     - An lv reset switch leaks 25 pA (tt) to 250 pA (ff) at 70 C against a 5 pA share, and the
       hv PMOS has only about 0.3 V of overdrive at ss_cold.
     - medium
     - A long hv PMOS sized to reset the node within t_os at ss_cold; its turn-off charge is a
       model parameter.
     - leakage row at ff_hot; pixel bench figure reset_mv. The model bench measures the reset
       level at 1 nA and 20 nA (reset_mv, reset_kohm) and carries it in its rates (row model).
   * - R8
     - The rate law used C_int alone, but pd carries about 0.1 pF more, so rates were 9 % (tt)
       to 17 % (ss_cold) below the model, and a 24 ms run held one whole period at 50 pA.
     - medium
     - C is the whole pd capacitance, measured at each corner; the linearity run holds three
       whole periods at 50 pA at ss_cold.
     - pixel bench figure cpd_ff; linearity bench, which holds one whole period at the three
       lowest currents at the slowest corner since a run with three at every corner gave the
       same rates (``doc/linearity_periods.md``), and three or more at the others. The model
       bench measures C from the charge at pd across the swing at every corner (row model).
   * - R9
     - The timer budget is multiplicative: R C spans -19 % to +22 % with the crossings, so a
       1 ms nominal left +7.9 % at ss_cold, and leakage on the 0.8 nA discharge node was not
       budgeted.
     - medium
     - Nominal 0.96 ms, C_t leakage at most 8 pA at 70 C, and a cascoded ratio mirror.
     - timeout row at every corner, and ``make crossings`` at the three crossings
       (``doc/corners.md``, 0.774 to 1.163 ms).
   * - R10
     - hold did not stop the timer: with tmo_en and hold, time-out frames repeat every 1 ms
       during hold, and the first frame after release times out early.
     - medium
     - hold drives rst and tstart and clears the counters; its release ends like a global
       reset.
     - Implemented in the readout RTL; the tfns bench changes its scene under hold and checks
       the full-length time-out after release. Logic bench case ``case_hold`` (row
       logic_bench) raises hold in a timed frame at tmo_sel 0 to 3 and checks that no frame
       or event comes during hold and that the first frame after release runs its full length.
   * - R11
     - The 24 ms linearity run holds about 1,900 spikes (5 to 13 min a corner), and the
       co-simulated tfns run was not budgeted.
     - medium
     - Linearity runs one pixel at a time for one whole period at the three lowest currents
       and three at the others, and tfns stops after its last check. Both turned out slower
       than budgeted (10 to 11 and 14 min a corner in the CI run of commit eb5b77d), because
       the kit's MOS model needs 100 ns steps around every firing; in the CI run of dad12ed
       they took 8 and 15.5 to 17 min a corner. The uniform bench starts its pixels near
       threshold, so its run is 640 us.
     - CI wall time recorded in the README; bench minutes in the sign-off configuration.
   * - S1
     - The leakage bench could read the slope where the reset switch has almost no voltage
       across it. Channel leakage that charges pd then nearly vanishes, gate tunnelling
       discharges it, and the signed sum passes while the net leakage over most of the ramp is
       more than twice the limit. The linearity fit hides it in its offset.
     - medium
     - The zero-current slope is taken at eight pd levels, from 40 mV below vdd to 70 mV above
       vref, and the figure is the largest magnitude.
     - leakage bench (row leakage).
   * - S2
     - The mode pins entered the control logic unsynchronised. A pin changed near a clock edge
       could be seen by some registers and not others, for example entering the global reset
       without reloading its 32-clk counter, so the next frame starts from partly reset pixels.
     - medium
     - Every mode pin (cnt_en, tmo_en, hold, n_sel, tmo_sel) passes two flops before any
       compare or sample, and a change during a global reset restarts its count.
     - Implemented in the readout RTL. Logic bench case ``case_pin_phases`` (row
       logic_bench) flips every pin in every clock of the window. The flow's constraints cut
       the asynchronous inputs at the D pins of exactly the 16 first synchroniser flops
       (``flow/constraint.sdc``), and the flow bench times every other path (rows flow_*).

Review of the drawing and model plan
------------------------------------

Before the core was drawn, the plan for the layout, the extracted benches, the model and the CPU
budget was read again by a reviewer with no part in it, against the netlists as built, the
measured rows, the failure log and the sign-off configuration. Each case changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Once a cell has a layout key, the sign-off simulates its extraction and never its
       schematic. A planted fault patched into the pixel schematic alone changes nothing that
       is simulated, so it is never caught.
     - high
     - The layout script reads every device size from the netlisted pixel schematic, so one
       slip in the schematic reaches both views and the fault's build remakes both. The pixel
       fault draws and netlists the one-shot's delay capacitor at twice its side. After
       extraction most of t_os is the comparator's recovery and the late detector: with the
       capacitor at 1.2 um a side, req still lasted 120 ns at ff_hot (a design-time run on an
       earlier extraction), so no smaller capacitor is a sure catch for the req-width row. The
       larger one is caught by the dead-time row. The
       second circuit fault sits in the timer, which stays schematic.
     - faults check: delay_cap_doubled (row pixel_dead_time), delay_cap_doubled_model (row
       model_one_shot, on the model's t_os) and timer_short_chain (row timeout) in the line's
       configuration, switch_gate_on_pulse (LVS) in the array's.
   * - D2
     - A model whose parameters come from the same 20 nA firing that it is judged on adds back
       up to the measured period, so its error reads about zero whatever the circuit does.
     - high
     - Parameters from block runs that hold no judged period: charge at pd across the swing,
       voltage ramps for the comparator delay, the one-shot triggered directly, the leakage;
       the model is judged on photocurrent runs at 1 nA and 20 nA.
     - model bench (row model) at every corner, from the block decks in ``benches/model/``:
       charge ramps and a leakage stair at pd, voltage ramps at three slopes, and the one-shot
       kicked at a firing's overdrive. In ``signoff sim`` runs at commit 29aac35 (outside CI)
       it agreed with the extracted unit within 0.16 to 0.25 %. With the pixel fault patched in,
       its t_os grew from 215-298 ns to 528-702 ns, so row model_one_shot (at most 380 ns) fails,
       while the model still agreed within 0.23 %, because it follows the t_os it measures.
   * - D3
     - Linearity on the whole extracted array takes 47 to 75 min a corner for one period at
       50 pA, and three periods 3 to 5 h.
     - high
     - The unit pixel is drawn and listed as its own cell, and the one-pixel benches (pixel,
       linearity) run on its extraction, each current started near its threshold. Three
       periods of the whole extracted array are a record outside CI.
     - linearity row on the extracted unit at every corner; ``make linearity-array`` and its
       record in ``doc/linearity_array.md``.
   * - D4
     - The array's spread row compares identical pixels that leave reset together and fire
       within 1 us, inside the integrator's error window, so neither a good layout's 0.05 %
       nor a dummy slip can be resolved.
     - medium
     - Releases 30 us apart, and a known-answer run with 0.5 % of the bench capacitance on one
       pd. The layout fault is a connectivity slip that LVS catches.
     - row array_spread of ``signoff/drawn.toml`` (the array's configuration until the
       macro was drawn); ``make array-known``; fault switch_gate_on_pulse.
   * - D5
     - Extraction, the model's block runs, the array's configuration and faults that rerun
       rows at every corner add up to 50 to 70 min on 8 cores, against the specification's aim
       of 30 min.
     - medium
     - Each bench's ``minutes`` from its measured extracted run; simulated time cut, never
       coverage; faults aimed at the shortest bench that catches them; long records as make
       targets.
     - CI wall time in the README (31 min in the CI run of dad12ed, just over the aim of 30
       and under 45); bench minutes in the sign-off configurations.

Review of the drawn macro and standby plan
------------------------------------------

After the specification was built and signed off, the plan to draw the reference and the timer,
put the analog line together as one macro and add a standby mode was read by a reviewer with no
part in it, against the specification, the plan, the netlists as built, the readout RTL, the
sign-off configurations and the failure log. Each case changed the plan. E1 and E3 were built
with the standby mode.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - In standby the start-up chain latches the kick high, and the kick device joins the
       clamped pbias to the clamped nbias: tens of uA. The weak chain also needs about 10 us to
       re-arm, so a short standby wakes with the core at zero current.
     - high
     - A switch in series with the kick device that bias_en opens, and a PMOS that pulls the
       sense node to vdd while bias_en is low.
     - Rows standby_current_tt, _ss_cold and _ff_hot (12.7, 1.73 and 246 nA against 70, 6.3
       and 1200 nA in the CI run of 0207641), and the planted fault kick_switch_left_out, which
       row standby_current_tt catches with 42.6 uA. Row wake_up after 100 us of standby and
       after one clock of it (at most 17.5 us against 25.6 us). The logic bench's en pulses
       from 1 to 1968 clocks, and every length of them in ``make logic-full``.
   * - E2
     - A cap of 200 CPU-minutes is below the floor of the rows that stay (tfns, the twelve
       mismatch samples, the array bench and linearity took about 204 at their fastest), before
       the extracted reference and timer and a row on the macro are added.
     - high
     - The total stays at or under the 246 CPU-minutes of the run at bad25c2 and under 45
       minutes on 8 cores, aiming at 30, with simulated time cut and never coverage.
     - CI wall and CPU time in the README: 1308 s and 147.1 CPU-minutes in the CI run of
       6fbab55, with the macro's row added, and 1550 s and 165.0 CPU-minutes in the CI run
       of 0207641, with the standby mode's benches, faults and logic cases and the 32 runs of
       row first_period. The line benches at
       about 1 nA run at ngspice's default charge tolerance, which gave the same figures in two
       to three times fewer steps (``doc/failures.md``); no sample, corner or simulated interval
       was cut.
   * - E3
     - With nbias at vss in standby, the pixel's trip node and the timer's s2 and oa have no
       defined level, and a standby-current row can pass with them at a rail by chance.
     - medium
     - An NMOS from trip to vss gated by rst, and s2 pulled low and oa high while tstart is
       high; the extra load on trip is checked against the dead-time row.
     - Row standby_levels (trip in every pixel and the timer's s2 and oa within 0.033 mV of
       their rails at every corner in the CI run of 0207641, and at most 0.04 mV at the
       crossings in ``doc/corners.md``), the standby_current rows, and row pixel_dead_time with
       the trip clamp's load (337, 425 and 266 ns against 500 ns). Every node of the macro in
       standby was read once outside CI (``doc/verification.md``).
   * - E4
     - ``line`` written by its own Magic run drops rppd's EXTBlock layer from every strip, so
       the strips extract as no device and ``line`` fails LVS although the reference and the
       timer pass alone.
     - medium
     - ``layout/extblock.py`` adds EXTBlock to the strips in the reference's and the timer's
       GDS, and ``layout/line.tcl`` reads the finished GDS of its three cells after ``gds
       readonly true``, so that they are written out as read.
     - LVS of ``line`` in ``signoff/drawn.toml``: matched in the CI run of 6fbab55, with the 62
       unit strips and their four dummy strips extracted as rppd.
   * - E5
     - A row on ``line`` that fires every pixel from one global reset at one current compares
       firings about 32 ns apart, which fall into one 100 ns step of the line benches.
     - medium
     - Known currents 5 % apart, 1.00 to 1.35 nA, and trtol = 1; the row compares each pixel's
       charge to its first spike.
     - row line_spread of ``signoff/drawn.toml`` at every corner; its post script refuses first
       spikes closer than 10 us (in the CI run of 6fbab55 the closest two came 13.2 to 15.8
       us apart over the corners).
   * - E6
     - After standby the timer's stage 2 starts at vss, so the first time-out ran 3.1 % long
       at ss_cold.
     - medium
     - The readout waits 1920 clocks (96 us).
     - Row first_period, CI run of 0207641: 0.757 to 1.219 ms.
