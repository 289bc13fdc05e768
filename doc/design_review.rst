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
       1.0 ns). The detector bench and row ``lock_phase`` are not built yet.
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
     - Bench ``loop`` runs its open-loop gain points with ``search`` set and prints
       ``search_wa_minus_wb_mv`` (0.010 mV at typical in ``signoff run`` on schematics, so the fine share sits at the replica level while
       the main filter is 28 mV away). The logic bench and row ``cold_start`` are not built yet.
   * - 4
     - In a type-I loop, low-frequency noise of the control current becomes static phase with a flat gain,
       so bias and cdac flicker noise alone can exceed the 5 ps row.
     - serious
     - The bias cell filters its mirror gates with a large RC (pole near 100 kHz) that ``bias_fast``
       bypasses during start-up. The noise estimate must include bias, cdac and fineamp.
     - Bias schematic (filter and bypass). Row ``jitter`` is not built yet.
   * - 5
     - Stepping the duty code only when both chop phases agree stops anywhere inside the comparator
       offset, a residual of 2.2 to 2.7 % against the 1.5 % row.
     - serious
     - The duty loop settles on the midpoint of the flip codes of the two chop phases. The detector's
       inputs have 8 fins or more.
     - dutydet schematic (chop input, 8-fin inputs). The duty logic and bench ``duty`` are not built yet.
   * - 6
     - A duty bench that closes the loop in time costs many CPU-hours, and a 50 % source into the dcc is
       not what the chip has (the ring tap runs at 39 to 55 % and moves with code).
     - serious
     - The dcc is driven by the ring's own tap (out2), with tspc2 on another tap (out1). The duty bench
       will use short open-loop runs per seed.
     - The core netlist and bench ``loop`` drive dcc from the ring. Bench ``duty`` is not built yet.
   * - 7
     - About 300 ns of whole-loop transistor transient at 8 GHz takes longer than a CI corner can.
     - serious
     - The phase step and the band step are separate runs, and the loop bench prints its CPU time.
       A corner that needs more than 30 minutes falls back to the two-run scheme.
     - Bench ``loop`` prints ``cpu_s``.
   * - 8
     - A reference at 45 or 55 % duty moves the lock point by about 0.1 ns and adds a 250 MHz component.
     - minor
     - Benches drive ref at 45 % duty.
     - Bench ``loop`` (ref at 45 %, 40 ps edges behind 200 ohm); rows ``spur_250`` and ``spur_500``.
   * - 9
     - A window comparator sampled on ref sees the ripple peak, which costs about 0.06 ns of phase.
     - minor
     - Carried in the phase budget.
     - Detector bench, not built yet.
   * - 10
     - The duty loop pushes the live port clock about 2 % either side of 50 % each time it looks for the
       two flip codes, and the bench judges only the final midpoint.
     - serious
     - Trim the comparator offset with both inputs at one level, move the live code one step at a time,
       and count every code visited in the duty figure.
     - Duty logic and bench ``duty``, not built yet; the rule is on ``signoff/pending``.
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
     - Detector bench over seeds, not built yet; the rule is on ``signoff/pending``.
   * - 13
     - The replica mixer compares fb with a constant high, so its output is a 250 MHz square wave, and a
       replica filter with the main 20 MHz pole leaves a 250 MHz spur near -26 dBc.
     - serious
     - The replica filter has a pole near 2 MHz, ten times lower than the main filter.
     - Filter schematic; bench ``loop`` row ``spur_250``.
