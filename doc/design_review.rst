Design review
=============

Before any design work, the plan and the requirements were given to reviewers who had no part in the plan and
who were asked to break it. Each finding below is a failing case that they showed, with the fix made in the plan
and the test or run that now covers it. A finding whose part is not built yet says so and has a row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - A ring load written as one clkinvkapwr_1 instance with ``m=20`` is ignored by ngspice 45, because the cell's
       devices are subcircuits. The 11-stage ring then runs at 1.087 ns for every k instead of 9.79 ns at k = 20.
     - high
     - Multipliers are written on the device lines of derived cells (load cell with every device at ``m=k``, scaled
       stage with only the pMOS or only the nMOS at ``m=`` m).
     - ``load_cell_matches_separate_loads`` (one stage with the load cell against 20 separate loads, within 0.5 %) and
       ``ring_frequencies_follow_k_and_m`` (base period 9.79 ns at k = 20, F0 differs between k = 10 and 20, F1 and
       F2 differ from F0), both in tests/rings.rs.
   * - DR2
     - The kit's plain SPICE of lpflow_lsbuf_lh_isowell_4 leaves its output nMOS stack on a net that never reaches
       VGND, so X sits at 0.43 V with A low.
     - high
     - A DC logic check of every netlist before characterisation, and the plain lsbuf netlist taken from the kit's
       CDL.
     - Not built yet (signoff/pending row ``zigringvth:lsbuf-cdl``).
   * - DR3
     - A derate taken as a ratio at every table point turns negative where the fresh delay is a small difference of
       two edges (18 ps fresh and −3 ps aged for clkinvkapwr_1 at a 1.5 ns input slew).
     - high
     - One least-squares ratio per arc and edge over points whose fresh delay is at least 10 % of the input slew and
       at least 5 ps.
     - Not built yet (``zigringvth:ageing-derates``).
   * - DR4
     - A stop rule of a 5-period spread under 1e-4 at a step of P/200 never converges at 30 % of the grid points.
     - high
     - Step P/500, 3 periods discarded, 10 averaged, spread limit 5e-4, extension up to 40 periods.
     - reports/ring_convergence.md (every corner of every ring kind accepts at 13 periods at P/500) and
       ``grid_corners_converge_under_the_rule`` in tests/rings.rs, which runs one grid corner per ring kind in CI.
   * - DR5
     - The ring faults cancel when the grid is simulated again with the fault and refitted, and a fault that drives
       a state out of the domain crashed the bench instead of failing a figure.
     - high
     - The calibration is a committed generated file that every inversion reads. An unsolved acceptance state counts
       in ``unsolved_states``, which must be 0.
     - The flow rebuilds the calibration and stops when it inverts the grid more than 0.1 mV away from the committed
       one. The fault entries F1 to F3 are not built yet (``zigringvth:fault-f1`` to ``f3``).
   * - DR6
     - The split-fit hand-off can loop, and no acceptance state lay on ΔVtn = 0, where every ageing state sits.
     - medium
     - The half is chosen once from the single-fit root. The fresh state and every ageing state are inverted and
       reported beside the random states.
     - reports/inversion.md lists the named states. The half choice is not built yet (``zigringvth:split-fit``).
   * - DR7
     - ``delvto`` and the gate-series source give different strong-inversion currents, so matching curves picks
       neither.
     - medium
     - A method is equivalent when the constant-current and maximum-gm thresholds move by the applied shift within
       1 mV. Of the equivalent methods the gate-series source is used.
     - reports/shift_method.md and tests/shift_study.rs.
   * - DR8
     - The fet include set lacks sky130_fd_pr__special_nfet_01v8, which the latch uses.
     - medium
     - The include set adds the special nfet and pfet model files. They also need their mismatch-slope parameter
       files, without which ngspice stops on an undefined parameter.
     - ``every_cell_loads_with_the_include_set`` in tests/rings.rs.
   * - DR9
     - The budget assumed a cheaper ring and fault runs that repeated the grid.
     - medium
     - Budgets rebuilt from measured figures; fault runs reuse the cache.
     - tests/run.sh prints the wall time of each step, and reports/benchmark.md gives the grid time with one worker
       and with every core.

Second review
-------------

A second reading of the plan and the specification raised two more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R2.1
     - The locked limits have rows for the single fit only. A split fit whose lower half is wrong by 15 mV at
       (−80, +40) mV passes every locked row, and no ageing state reaches the lower half.
     - high
     - Spec rows ``inversion_split_dvtp`` and ``inversion_split_dvtn`` at 10 mV are added to signoff/rings.toml
       with the split fit.
     - Not built yet (``zigringvth:split-fit``).
   * - R2.2
     - Latch setup taken at the last D arrival for which Q still settles lets Q arrive several regeneration time
       constants late, so OpenSTA uses a D to Q delay that no longer holds.
     - medium
     - Setup is defined by a bounded D to Q delay push-out and hold by a bound on the disturbance of Q, and a bench
       simulates the latch at the written limits.
     - Not built yet (``zigringvth:latch-constraints``).
