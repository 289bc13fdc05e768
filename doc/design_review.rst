Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers had only the specification and the
plan, worked each case by hand or with short scripts, and ran no circuit simulation, so the figures in
the failing cases are estimates. A second reading of the plan added cases 10 to 13. The table keeps
each case, the fix that the design carries, and the run that covers it. A run that is not built yet
is named as such, and the part stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A rail-to-rail XNOR into one NMOS filter device charges through a saturated device and discharges
       in triode, so the filter settles far from d x VDD. The window taps then sit 0.4 to 1.0 ns from
       quadrature at typical, and at slow and cold the upper tap is never reached.
     - serious
     - The mixer swings only about 0.16 V above ground, so the filter device stays in triode both ways.
       The fine amplifier compares against a replica mixer and filter fed with fb against a high input,
       which sits at d = 0.5 exactly.
     - Bench ``loop`` prints ``settled_delay_ns`` and ``delay_from_quadrature_ns`` (quadrature is
       1.0 ns). Bench ``detector`` holds the window edges to the row ``lock_phase`` over 12 mismatch
       seeds at every corner (case R1).
   * - 2
     - Band width and loop bandwidth came from one gain, so at 14 MHz a band is 4.6 % wide and at 7 MHz
       a linear DAC leaves 24 % overlap. Code 0 at 4.8 GHz left too little margin against the resistor
       spread.
     - serious
     - The window is a ratio of currents (x from 0.37 to 0.63 of the fineamp tail, which is a copy of
       the coarse current), the cdac steps are near-geometric, and the range is 4.4 to 10.6 GHz.
     - Bench ``bands`` (rows ``band_bottom``, ``band_top``, ``band_width``, ``band_overlap``), not built yet.
   * - 3
     - A search that counts fb over 8 cycles with the loop closed reads an exact count well outside the
       hold range, the beat never holds a window flag for the 8 cycles that tracking needs, and the final
       code is never counted.
     - serious
     - The analog core has the ``search`` input, which holds the fine amplifier at the replica level with
       the loop open. The search logic (32 to 64 cycle counts of both fb edges, a checking count) comes
       with the controller.
     - Bench ``logic`` (RTL through d_cosim around the model at typical fits): cases ``cold_start`` at
       each ratio (lock 2.69 µs after the enable write), ``search_far`` (CODE_SET at the far end of the
       range), ``cal_fail`` and the unit case ``top_code_locks``. Model row ``cold_start`` at every corner
       (bench ``model``). Bench ``loop`` prints ``search_wa_minus_wb_mv`` with search set.
   * - 4
     - In a type-I loop, low-frequency noise of the control current becomes static phase with a flat gain,
       so bias and cdac flicker noise alone can exceed the 5 ps row.
     - serious
     - The bias cell filters its mirror gates with a large RC (pole near 100 kHz) that ``bias_fast``
       bypasses during start-up. The noise estimate must include bias, cdac and fineamp.
     - Bias schematic (filter and bypass). Bench ``model`` prints the current-noise source by device
       group (``jitter_current_*_ps``), about 10 ps at every corner: see J1 to J5 below. Row ``jitter``
       is not printed until every source is estimated.
   * - 5
     - Stepping the duty code only when both chop phases agree stops anywhere inside the comparator
       offset, a residual of 2.2 to 2.7 % against the 1.5 % row.
     - serious
     - The duty loop settles on the midpoint of the flip codes of the two chop phases, after trimming the
       comparator's offset in zero mode. The detector's inputs have 256 fins.
     - Bench ``logic``, cases ``duty_loop_offset`` and ``duty_trim`` (a 0.9 % detector offset in the model;
       the loop settles at dcc 35 with the port at 50.23 %) and the Icarus unit case ``duty_loop``. Bench
       ``duty`` over 12 seeds (CI run of 8c9f8b6, schematic), rows ``duty`` and ``duty_stretch``: met at tt (0.80 %), missed at ss (2.07 %)
       and ff (1.99 %) because of the dcc's step and reach, not the detector (``signoff/pending``)
   * - 6
     - A duty bench that closes the loop in time costs many CPU-hours, and a 50 % source into the dcc is
       not what the chip has (the ring tap runs at 39 to 55 % and moves with code).
     - serious
     - The dcc is driven by the ring's own tap (out2), with tspc2 on another tap (out1). The duty bench
       uses short open-loop runs per seed at the band codes nearest 6 and 8 GHz at each corner.
     - The core netlist and bench ``loop`` drive dcc from the ring. Bench ``duty`` prints its CPU time
       and duty_uncorrected (5.0, 8.4 and 6.6 % at tt, ss and ff in the CI run of 8c9f8b6, schematic). Its stepped transients feed the ring
       from a current source at each seed's own operating point of bias, cdac and fineamp, and only its
       whole-chain runs on the worst seed keep the real feed (up to 0.17 % apart at ss), which stays on
       ``signoff/pending`` (mismatch)
   * - 7
     - About 300 ns of whole-loop transistor transient at 8 GHz takes longer than a CI corner can.
     - serious
     - The whole transistor loop took 1,757 to 1,978 CPU s a corner (bench ``fullloop``), so CI uses
       the specification's two runs at every corner: settling from a 20° phase step and from a one-band
       step on a behavioural ring and dividers fitted in the same bench, side by side, and ten reference
       cycles on transistors alone started in lock. The whole transistor lock is recorded by
       ``make loop`` (typical) and ``make loop-corners`` (ss and ff).
     - Bench ``loop`` at every corner prints ``cpu_s`` and its parts: 853 to 915.5 CPU s a corner in
       the CI run of 8e7f51d, schematic (README, Results). Bench
       ``fullloop`` in runs ``full_tt_0p70v_25c``, ``full_ss_0p665v_125c`` and ``full_ff_0p735v_m40c``
       (``doc/runs/full_loop_tt.md``, ``doc/runs/full_loop_corners.md``), schematic.
   * - 8
     - A reference at 45 or 55 % duty moves the lock point by about 0.1 ns and adds a 250 MHz component.
     - minor
     - Benches drive ref at 45 % duty.
     - Bench ``loop`` (ref at 45 %, 40 ps edges behind 200 ohm); rows ``spur_250`` and ``spur_500``.
   * - 9
     - A window comparator sampled on ref sees the ripple peak, which costs about 0.06 ns of phase.
     - minor
     - Carried in the phase budget. Runs of the detector bench at typical show the flags flipping at
       a sampled share near 0.42 and 0.69 against 0.37 and 0.63 with static inputs (seed_01).
     - Bench ``detector``, no figure yet (``doc/failures/detector-bench-step-and-search.md``)
   * - 10
     - The duty loop pushes the live port clock about 2 % either side of 50 % each time it looks for the
       two flip codes, and the bench judges only the final midpoint.
     - serious
     - Trim the comparator offset with both inputs at one level, move the live code one step at a time,
       and count every code visited in the duty figure.
     - The controller's duty loop moves the live code one step at a time from the present code (never a
       binary search), with 32 ref cycles of settling each step, and each pass first trims the
       comparator with both inputs on the half-supply average while the code holds. Icarus unit case
       ``duty_loop`` checks that every live code is within one step of the last, through the trim too.
       Bench ``dutydet`` (row ``dutydet_flip``) bounds how far from 50 % a trimmed flip lies (CI run of 8c9f8b6, schematic): 0.53, 0.83
       and 0.29 % at tt, ss and ff. Bench ``duty`` counts every code the loop puts on the live port
       after its first pass (the trim's held code, both flip searches, the walk and a further pass).
   * - 11
     - A counter that divides by the wrong ratio, or sticks after power-up, still reports lock, because
       the search and the lock detector see only fb.
     - serious
     - Bench ``loop`` counts output cycles per reference cycle at the port (32 exactly) as part of
       ``locked``. The counter is self-starting, and bench ``divider`` holds every ratio, a 14 GHz ring,
       a live ratio change and a start from unused states at every corner.
     - Bench ``loop`` (``locked`` requires the count) and bench ``divider`` (rows ``divide_24``,
       ``divide_28``, ``divide_32``, ``divide_32_fastest``, ``divide_after_ratio_change``). Every start
       state is not covered yet, and stands on ``signoff/pending``.
   * - 12
     - The lock-phase budget leaves no room for mismatch at the lowest gain, and the detector bench
       applies none.
     - serious
     - Run the detector bench over fixed mismatch seeds, budget reference duty and mismatch explicitly,
       and raise the lowest gain.
     - Bench ``detector`` over the 12 seeds of ``lecuro/mismatch.py``, no figure yet; row
       ``lock_phase`` is on ``signoff/pending``.
   * - 13
     - The replica mixer compares fb with a constant high, so its output is a 250 MHz square wave, and a
       replica filter with the main 20 MHz pole leaves a 250 MHz spur near -26 dBc.
     - serious
     - The replica filter has a pole near 2 MHz, ten times lower than the main filter.
     - Filter schematic; bench ``loop`` row ``spur_250``.

Review of the first loop and of the plan change
-----------------------------------------------

The first transistor loop was read as netlists and waveforms, and short open-loop runs were added at
the temperature ends (cases L1 to L7). The change that answers L2 was then reviewed on its own (cases C1
to C7). Each case names the run that covers it. A run named ``centres``, ``opcheck``, ``gain``,
``dutydet`` or ``divider`` is ``signoff sim signoff/lecuro.toml BENCH --corner NAME`` (with
``--at temp=...`` where given), on schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - With search set, the core had no transient operating point at tt and ss at -40 °C (code 0, and
       codes 40 and 48 at ss).
     - serious
     - Keepers give the leakage-only nodes a DC path: one-fin devices that hold a stack node at the level
       its gate already drives whenever the stack is off, so none fights a driver. They are in the counter
       (18), the mixer and its replica and dummy (12), tspc2 (14), wincmp (4), the dcc (bit inverters and
       12 keepers) and the dutydet tail (1), and the cdac's segment decode pulls every output up or down.
       The last cases (ss, -40 °C, code 63) came from a fold on ngspice's gmin-stepping path, where the
       cdac runs several times its current into wincmp and the latch half-sets against its one-fin
       precharge devices (see the failure note on the core's operating point at cold). wincmp's p and q
       precharge devices are now 4 fins on a 6/4-fin clock inverter, with 4 fF on each flag output
       (case M6).
     - Bench ``opcheck`` at -40 °C at every corner (``make opcheck``): 0 of 10 cases fail at tt (run ``l1b_tt``) and ff (``l1b_ff``), 2 of 10
       at ss (``l1b_ss``), against 7 of 30 before the keepers (``l1_base_*``); ``doc/runs/opcheck.md``.
       With wincmp's loaded flags, wider precharge and the window changes of case M2, 0 of 30 cases
       fail (bench ``opcheck`` at -40 °C at every corner, ``doc/runs/opcheck.md``).
   * - L2
     - The bands missed the temperature ends. Code 0 ran at 6.61 GHz at ff, 125 °C and code 63 at
       7.73 GHz at ss, -40 °C, and a fixed code moved +23 % from 25 to 125 °C at tt.
     - serious
     - The cdac's reference branch now falls 19 to 24 % from -40 to 125 °C (a follower sets about 0.2 V
       across a resistor, see ``doc/failures/bias-vgs-loop-headroom.md``), and the range at tt, 25 °C is
       3.17 in eight segments of eight codes. A fixed code now drifts +3.5 to +9.7 % at code 0 and -3.4
       to -7.5 % at code 63 over the range.
     - Bench ``centres`` at every corner at -40, 25 and 125 °C (``make centres``), table below
   * - L3
     - The fine gain g was 0.48 at ss for lack of headroom at ifine.
     - serious
     - The fineamp was redesigned: flipped followers set x - 0.5 as a resistor ratio times
       (vrep - vfilt)/vrep, both tail drains sit on low diodes and the ifine side is mirrored out to
       ictl. The share curve was widened and the ifine mirrors self-cascoded (case M2), so g is now
       measured at x = 0.37, 0.5 and 0.63 for both the ring's share and wincmp's share.
     - Bench ``gain``, rows ``fine_gain_least`` and ``fine_gain_most`` at -40 and 125 °C at every
       corner; ``make window`` adds 25 °C (``doc/runs/window.md``)
   * - L4
     - At tt the loop settles 1.008 ns after ref at 45 % duty and 1.213 ns at 55 %.
     - serious
     - The detector bench runs at 45 and 55 % and takes the worst.
     - Bench ``detector`` runs both duties but gives no figure yet (row ``lock_phase`` on
       ``signoff/pending``). In its runs at typical each edge at 55 % duty sits about 0.2 ns after the
       same edge at 45 % (seed_01). The gain bench now measures the centre with a 50 % reference.
   * - L5
     - The loop bench's start codes were typed in per corner, and at ff the typed code locked 0.22 ns
       from quadrature.
     - minor
     - Bench ``fullloop`` finds its own start code, the band centre nearest 8 GHz, from open-loop runs
       with search set (probes at codes 16 and 48, a log-frequency guess, then neighbours until the
       nearest code is bracketed), and its filter preset from the level at which vrep holds still. Bench
       ``loop`` takes the code from its block fits at the corner (cdac currents and the ring's frequency
       against its input current) and its preset from the detector deck's settled replica level.
     - Bench ``fullloop`` prints ``start_code``: code 39 at tt, 51 at ss and 31 at ff (runs
       ``full_*``, ``doc/runs``). Bench ``loop`` prints ``start_code`` and the centres of its neighbours:
       40, 51 and 31 (README, Results)
   * - L6
     - spur_250 had 3.7 dB of margin at ff.
     - minor
     - None yet; watched. With the searched code it is -30.4 to -30.5 dBc at ff (2.4 dB of margin).
     - Bench ``loop`` at every corner; the wire-load study is not built yet
   * - L7
     - Nothing showed whether the controller would step the code during the transistor lock run.
     - minor
     - The loop bench prints the longest run of fine_hi or fine_lo sampled on ref, and
       ``code_step_due`` when one reaches 8 cycles.
     - Bench ``fullloop``, ``longest_window_flag_cycles``: at most 4 cycles in any run so far, so no
       tracking step falls in the lock run. Bench ``loop`` prints the same over its phase-step settling
       run (``settling_phase_longest_fine_hi_cycles`` and ``_fine_lo_``)
   * - C1
     - A bias coefficient alone can't open the room at 125 °C between ff code 0 and ss code 63.
     - serious
     - Both measures of L2: the compensated cdac branch and the wider range.
     - Bench ``centres``, table below
   * - C2
     - A code-63 band edge just at 8.0 GHz raises cal_fail at cold start and loses lock in the ramp at ss.
     - serious
     - The slowest code-63 centre is 9.68 GHz (ss, 125 °C). cal_fail is raised only when a window flag
       holds for 64 cycles at code 0 or 63 with the loop closed.
     - Bench ``centres``; bench ``logic`` case where calibration can't succeed; model rows
       ``cold_start`` and ``ramp_slips`` at ss: logic bench case ``cal_fail`` (raised at code 63 with no lock) and
       case ``top_code_locks``; cold_start 2.68 µs at ss, and in the ramp at ss three code steps (48 to 51)
       with no slip (bench ``model`` in the CI run, model)
   * - C3
     - At g = 0.6 the window edge with ripple and reference duty leaves nothing for offsets.
     - serious
     - g is now 0.89 to 1.29, and the compensated current feeds only the cdac and the fineamp tail.
     - Bench ``gain``; the model prints g at each corner and temperature end
   * - C4
     - The duty loop applies each chop phase's flip code to the live port, 1.6 to 1.9 % from 50 % with
       8-fin comparator inputs.
     - serious
     - The detector has 256-fin slvt inputs, 64-fin latch devices, 16-fin input switches, a two-section
       average, and a 6-bit complementary varactor trim on the comparator's integration nodes, found by
       the controller in zero mode (both inputs on the half-supply average) before each pass. What is
       left is the port clock's edge shape, which makes the average read about 0.7 % low at ss
       (``doc/failures/dutydet-zero-mode-trim.md``). The duty loop moves the live code one step at a time.
     - Bench ``dutydet``, row ``dutydet_flip``: 0.53, 0.83 and 0.29 % at tt, ss and ff (CI run of 8c9f8b6, schematic); bench ``duty``,
       whose flips lie within 0.53 and 0.82 % of 50 % at tt and ss (at ff the flip at 6 GHz lies beyond
       the dcc's reach)
   * - C5
     - Code 63 ran at 14.95 GHz at ff, 125 °C, beyond what tspc2 was sized for.
     - minor
     - The widest code 63 now runs at 14.31 GHz (ff, -40 °C). tspc2 needed no change; the bench drives
       the divider from a copy of the ring's tap buffer at 18 GHz, and the counter got keepers for its
       operating point at cold.
     - Bench ``divider``, rows ``divide_32_top`` and ``divide_after_ratio_change_top`` at ff, 125 °C
   * - C6
     - A mean step hides the largest, which may sit at a segment boundary.
     - minor
     - Printed. The largest step is 2.00 to 2.34 % (code 9 to 10, a fin-rounding step), against b/1.3
       (about 2.5 %). Steps across segment boundaries are 1.4 to 1.9 %.
     - Bench ``centres`` (``largest_step_pct``); the bands bench is not built yet
   * - C7
     - Temperature fitted at the two ends alone misses any bow after compensation.
     - minor
     - The model fits through -40, 25 and 125 °C.
     - Bench ``model``: every temperature-dependent parameter is fitted at -40, 25 and 125 °C and
       printed (bench ``model`` in the CI run at every corner, model: alpha at the 8 GHz code 0.101, 0.096
       and 0.090 at tt, and the loop bandwidth at the window centre 10.4, 9.9 and 7.4 MHz; 6.8 MHz at ss
       and 7.5 MHz at ff at 125 °C)

Band centres with search set, code 0 and code 63, in GHz (bench ``centres``, schematic). A starred
figure comes from the oscillator path alone (bias, cdac, fineamp, ring, dcc, driver), because the whole
core had no operating point there at the time of the run.

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 °C
     - 25 °C
     - 125 °C
   * - tt
     - 3.723 / 12.319*
     - 3.817 / 12.094
     - 3.968 / 11.589
   * - ss
     - 3.174 / 10.469*
     - 3.205 / 10.135
     - 3.287 / 9.680
   * - ff
     - 4.384 / 14.306*
     - 4.561* / 14.257*
     - 4.810 / 13.825

The fastest code-0 centre is 4.81 GHz (limit 5.8) and the slowest code-63 centre is 9.68 GHz (limit 8.0).

Review of the controller and model
----------------------------------

The controller, the model and the repairs of the first loop were read as netlists, RTL and waveforms,
and CI was rerun in a clean clone on a second machine of the same kind. The band map and the window
were then worked through from the model bench's own fits (cases M1 to M8). M1 (for the band rows) and M7 are closed so far, and M3, M4 and M6 are partly answered.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - Steps between band centres of 1.33 to 2.34 % against bands of 1.93 to 2.88 % leave 15 to 23 %
       overlap where 30 % is required.
     - serious
     - Bench ``bands`` judges the map at every corner at -40 and 125 °C from wincmp's own window
       edges. Each cdac segment now steps by a unit of whole fins (6, 7, 8, 10, 12, 14, 17 and 20), at
       most 2.4 % of its base, so no step is rounded and the steps are 1.41 to 1.98 % cold and 1.32 to
       1.78 % hot (``doc/failures/band-overlap-cold-segment-steps.md``). The cdac keeps 32 legs an
       output, so the loop bench's CPU and the cold operating point stay as they were (the 64-leg
       ladder lost both, ``doc/failures/cdac-more-legs-cold-operating-point.md``). The window scan
       integrates with first-order gear, which runs through the stop at ff, -40 °C
       (``doc/failures/bands-scan-ff-cold.md``). α is not raised: a tail of a fifth parted the
       model's band step from the transistors' at ff (``doc/failures/fifth-tail-model-agreement-ff.md``),
       and the steps miss the planned 1.45 % floor at the top of the last segment when hot, so the
       band map itself stays on ``signoff/pending`` (band_map). The cdac is still a generated
       schematic, because its segments differ in their unit fins. Closed for the band rows.
     - Bench ``bands`` in the CI run of ab5139d, schematic: every band row met at every corner and
       both temperature ends, least overlap 44.0 % (ss, -40 °C, codes 48 to 49); ``make centres`` on
       the tree of bb5c109 (``doc/runs/centres.md``): fastest code 0 5.17 GHz, slowest code 63
       9.43 GHz, range 2.84 at tt, 25 °C
   * - M2
     - The window centre sits 0.04 to 0.14 ns early of quadrature, and g at x = 0.37 falls to 0.57 to
       0.69 at 125 °C.
     - serious
     - The mixer's high level comes from NMOS followers on both polarities, the follower bias is a
       quarter of the source current with two-device followers and 8-fin shunts, so the share curve
       ends near 0.125 and 0.875, and the ifine mirrors are self-cascoded
       (``doc/failures/mixer-high-level-mismatch.md``, ``fineamp-share-curve-edges.md``,
       ``fineamp-fold-mirror.md``). With a 50 % reference wincmp's share crosses 0.5 within 0.001 ns
       of quadrature at every corner and at -40, 25 and 125 °C. The ring's share crosses it up to
       0.061 ns early (ff, 125 °C, 5 µA tail; 0.044 ns at tt), which moves the ring's current at a
       given phase and not the window edges. g is 0.96 to 1.26 at x = 0.37, 0.5 and 0.63 for both
       shares. Bench ``detector`` measures the locked phase at the edges (case R1).
     - ``make window`` (bench gain at every corner at -40, 25 and 125 °C, ``doc/runs/window.md``,
       schematic); rows ``fine_gain_least``, ``fine_gain_most`` and ``lock_phase``
   * - M3
     - A larger α costs phase margin at ff, -40 °C, where g is 1.34.
     - serious
     - The model bench prints the phase margin (90° less the phase of the fitted filter and fineamp
       poles at f_c) at each temperature end and window position, from fineamp poles fitted at each
       temperature. With the tail at a sixth of the coarse current the margin is short of 45° at ss,
       where the filter pole fits at 9.8 to 12.3 MHz
       (``doc/failures/phase-margin-slow-corner.md``). Open.
     - Bench ``model`` in the CI run of ab5139d, model: least margin 51.8° at tt, 39.8° at ss and 62.6° at
       ff (25 °C, x = 0.5, ratio 24), after the wider share curve raised g at ss to about 1.26
   * - M4
     - With the larger α, spur_250 at ff comes within 1 dB of the row at today's 234 MHz fineamp pole.
     - serious
     - An input RC of 36k and 50 fF put the pole at 113 MHz at ff, -40 °C, and spur_250 at ff came to
       -31.78 dBc with the tail at a fifth (run ``int5_loop_ff``, schematic). It went back with the tail,
       since α stays where it was, and the pole is 234 MHz again. Open until α is raised.
     - Bench ``loop``, rows ``spur_250`` and ``spur_500`` in the CI run of ab5139d: -31.22 and -37.33 dBc at ff
   * - M5
     - The phase budget left 0.06 ns for mismatch, less than one 8-fin mirror pair in wincmp takes.
     - serious
     - Output mirrors sized for σ(δx) of 0.012 or less. Not met. Over the 12 seeds wincmp's edges
       spread by σ 0.050 and 0.066 as drawn, 0.039 and 0.055 of it from the input mirrors and 0.011 to
       0.013 from the latch pairs, and the fineamp's window copies add σ 0.019. Three sizings were
       tried (``doc/failures/wincmp-mirror-mismatch.md``). The best, stacks of eight 16 to 48-fin
       devices, gave about 0.017 and 0.015 together at tt, 25 °C, but its gain run at ff put the ring
       share's centre 0.059 ns early and bench bands found no operating point with it at -40 °C, so
       the cells stay as drawn (on ``signoff/pending``). Four more sizings followed (seven in all). The
       best, mirrors on source resistors with 4-fin rvt cascodes, gave 0.0131 and 0.0140 at tt, 25 °C,
       but decided 47 % slower at ff, -40 °C and moved the edges without mismatch to 0.652 and 0.348
       at ss, 125 °C, and larger latch pairs stop ngspice in slow decisions, so wincmp stays as drawn.
       The fineamp's window copies are now stacks of three 128-fin devices (case R1).
     - ``benches/aid/wincmp_mismatch.py`` and ``benches/aid/fineamp_mismatch.py`` by hand at tt,
       25 °C (schematic); ``make offsets``; bench ``detector`` (edges' spread)
   * - M6
     - A whole-core run at ff, -40 °C stops or not with its start level, at node ref.
     - serious
     - Found in wincmp. Its flag outputs carried almost no capacitance (the kit's drains have none),
       so the output inverter swung them while a slowly set latch was still halfway, and the solution
       failed there; ngspice named ref only because its convergence test failed there first. Each
       flag now carries 4 fF for the controller's input and route, and the p and q precharge devices
       and clock inverter are wider (``doc/failures/wincmp-flag-output-load.md``). Over 16 scan decks
       and 34 open-loop decks (codes 16 to 32 from both first levels) that stopped 8 and 8 times
       before, none stopped after. The loop and whole-loop benches now load fb, both flags and
       duty_hi with the controller's input pins and ref with its wire
       (``doc/failures/loop-settling-operating-point.md``).
     - Open-loop runs of bench ``fullloop`` at ff, codes 16 to 32 from 73.5 and 102.9 mV, with the
       window changes of case M2: 34 of 34 to the end, 66 to 90 CPU s each (scratch runs, schematic);
       bench ``loop`` at ff locked; bench ``opcheck`` at -40 °C, 0 of 30 cases fail
       (``doc/runs/opcheck.md``)
   * - M7
     - CI has no margin for a machine that runs every deck 1.9 times slower: the whole transistor loop
       took 3,134 to 3,449 CPU s a corner there, against a 60-minute limit.
     - serious
     - Bench ``loop`` uses the specification's two runs at every corner. Its settling runs (a 20° phase
       step and a one-band step, side by side) put the ring and dividers in one behavioural block
       (``model/ring_divider.sp``) fitted from the ring's frequency against its input current at the
       corner, and keep bias, cdac, refbuf, mixer and replica, filter, fineamp and wincmp on
       transistors. Ten reference cycles on transistors alone follow, started at the settled code,
       filter levels and phase, 10° late. The model runs the same two steps. The whole transistor lock
       stays as ``make loop`` and ``make loop-corners``.
     - Bench ``loop`` at every corner in the CI run of 8e7f51d, schematic: 853, 872 and 915.5 CPU s a
       corner at tt, ss and ff (717 to 795 s in the CI run of ba0143f), against 1,757 to 1,978 s for
       bench ``fullloop``. The ff figure is over the 900 s aimed at and stands on ``signoff/pending``
       (loop_cpu). In the CI run of 5e6d519 the loop bench took 702 to 731 CPU s a corner, under the 900 s
       aimed at, and the whole CI run 1,709 s of wall time. In the CI run of ab5139d, which shared the
       machine with other simulations, it took 947 to 1,066 s and CI 2,289 s, so loop_cpu is on
       ``signoff/pending`` again. ``.ci/run`` prints each bench's CPU time and its wall time
   * - M8
     - The model's duty detector takes its time constant from one 50 kΩ, 300 fF section, while dutydet
       has two sections of 25 kΩ and 150 fF.
     - minor
     - The model's detector is two RC sections whose values lecuro/fit.py reads from the dutydet
       netlist as drawn (Ra1, Ca1, Ra2 and Ca2, scaled by the corner's rscale and cscale), with the
       comparator's offset, its trim (0.056 % of duty a code, from bench ``dutydet`` at typical) and
       zero mode.
     - Bench ``logic`` cases ``duty_loop_offset`` and ``duty_trim`` (CI run of 8c9f8b6, model: trim 48 for a
       0.9 % offset, both chop phases flip at code 34.5, live codes within 0.23 % of 50 %); bench
       ``model`` at tt with the new ports (figures as before within run-to-run noise)

Review of the lock phase
------------------------

The window, the fine gain and the detector bench were read again, and the lock-phase offset was split
by device group. The change to the plan that followed was reviewed with the specification and the
whole plan (cases R1 to R6).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The phase budget counted mismatch only in the window mirrors, while the fineamp's offset referred
       to its input dominates: 12.6 mV σ over the 12 seeds at tt, 25 °C, so the window centre spreads
       by 0.16 ns σ against 0.12 ns left for all mismatch.
     - serious
     - The budget names both kinds of offset: 2.6 mV σ that moves both edges, σ(δx) 0.013 at each
       edge. Bench ``detector`` composes each seed's edges from three short parts of the chain with
       every device drawn, and ``make offsets`` splits the offset by device group. The fineamp and
       wincmp sizings are recorded in ``doc/failures/fineamp-input-offset.md`` and
       ``doc/failures/wincmp-mirror-mismatch.md``. The fineamp's front end now runs at 32 times its fins
       at the same current density, with stacked window copies: 2.3 mV σ of offset on the window share
       (12.5 mV as first drawn). wincmp's input mirrors are not sized (seven sizings recorded), so the
       edges still spread by 0.10 to 0.15 ns σ. Row ``lock_phase`` is met: 0.537, 0.531 and 0.593 ns at
       tt, ss and ff (0.707, 0.709 and 0.788 ns on the cells as first drawn, scratch runs).
     - Bench ``detector`` at every corner (row ``lock_phase``); ``make offsets``
       (``doc/runs/offsets.md``)
   * - R2
     - The phase row took g = 0.96 from a measurement while the gain row allowed 0.8, which leaves
       1.2σ for mismatch at the low edge at 125 °C.
     - serious
     - Row ``fine_gain_least`` is raised to 0.95, at x = 0.37, 0.5 and 0.63 and both temperature ends.
       It is met, least 0.956 at ss, 125 °C.
     - Bench ``gain``, row ``fine_gain_least``
   * - R3
     - Sizing the fineamp for a fifth of its offset at fixed current takes about 19 times the gate
       area, which would pull its second pole to 25 to 53 MHz and the phase margin at ff, -40 °C to
       29 to 42°.
     - serious
     - A larger device keeps its overdrive, so its current grows with its fins, and the ring copy keeps
       α. The second pole and the margin are printed after each change. The fineamp's front end grew
       32 times in fins and current, so its poles held: the second pole is 231 MHz at ff, -40 °C and
       119 MHz at ss, as before, which still misses the 120 MHz planned at ff (fineamp_pole on
       ``signoff/pending``).
     - Bench ``loop`` (``fit_fineamp_pole_mhz``), bench ``model`` (phase margin)
   * - R4
     - A bench of static parts leaves out the clocked terms (sampled ripple, the flags' dynamic
       offset), which one wide confirmation run would pass.
     - serious
     - At each corner the whole chain runs on the worst composed seed at both edges and both duties,
       bisected to 10 ps, and each signed difference is added to every seed's edge of that edge and
       duty and printed against its 0.06 ns budget. The shift was at most 0.005, 0.015 and 0.015 ns at
       tt, ss and ff.
     - Bench ``detector`` (``clocked_shift_ns_*``)
   * - R5
     - A worst-of-12 figure exactly on budget misses the row 8.5 to 16 % of the time.
     - minor
     - σ at an edge is held to 0.042 ns, so the worst stays inside about 93 % of the time. Not met: the
       edges spread by 0.10 to 0.15 ns σ, mostly from wincmp's input mirrors (window_mirrors on
       ``signoff/pending``), and ff has 7 ps of room.
     - Bench ``detector`` (``edge_*_sd_ns_*``)
   * - R6
     - The window copies M37 and M38 move both edges, not one.
     - minor
     - They are booked with the common offset. In ``make offsets`` group ``fineamp_window`` moves both
       edges alike, by 2.6 mV σ as first drawn and 0.92 mV on the resized cell.
     - ``make offsets`` (``doc/runs/offsets.md``)

Low-frequency noise of the ring current
---------------------------------------

An operating-point .noise run of bias, cdac and fineamp showed the bias filter's pole near 100 kHz
too high to hold the current noise that a type-I loop passes as static phase. The cases below come
from that estimate and from one reviewer's reading of the change it called for. The figures are from
bench ``model`` in the CI run of 2b1cc6c (model fitted from schematic block runs, an estimate from
simulated sensitivities and device noise at the 8 GHz code).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - J1
     - The pole near 100 kHz leaves the noise from 10 to 100 kHz in place, about 10 ps from 10 kHz to
       125 MHz against the 1.5 ps budget.
     - serious
     - The estimate is built and split by group. It gives 9.97, 9.68 and 11.15 ps at tt, ss and ff.
       The filter resistor's thermal noise leads (7.9, 7.0 and 9.6 ps), then the ring's own input
       mirror (5.2, 5.7 and 4.8 ps), which the first estimate had left out. Not repaired yet
       (``signoff/pending``).
     - Bench ``model`` (``jitter_current_*_ps``)
   * - J2
     - Noise made after the filter stays whatever the pole.
     - serious
     - The cdac gives 2.2 to 2.5 ps and the fineamp 1.4 to 1.8 ps. The flicker sizing by gate area is
       not done yet.
     - Bench ``model``
   * - J3
     - A slow filter lags the die's heating and carries the bias's temperature coefficient.
     - serious
     - The pole is unchanged, so the bound (τ at most about 36 µs at the slow RC corner) holds. The
       model now carries the lag (J4), and rows ``ramp_slips`` and ``ramp_step_period`` stay met.
     - Bench ``model``
   * - J4
     - The model's oscillator applied the compensation at the present temperature, with no bias RC.
     - serious
     - The model's coarse and tail currents follow a first-order lag of the die temperature with τ
       the fitted bias settling time at the top of the passive spread (``model/pll.sp``). With it
       ``ramp_slips`` is 0 and ``ramp_step_period`` 2.19, 2.31 and 2.63 ps at tt, ss and ff. Logic
       case ``drift_lol`` holds its hot end for over four lags.
     - Bench ``model``, bench ``logic``
   * - J5
     - A larger filter capacitor can't charge within the 80-cycle bypass, and its resistor's thermal
       noise can fill the row.
     - serious
     - The resistor's noise is counted (group ``bias_filter``) and leads the source. The larger
       capacitor and its pre-charge branch are not built yet.
     - Bench ``model``, row ``cold_start``

