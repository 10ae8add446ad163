=============
Design review
=============

The plan for ``chopamp`` was read against its requirements twice before the
amplifier was built. This document is the project's record of what those
reviews found. Every finding has one entry with its failing case, its
severity, the fix that the design carries and what covers it. A finding is
covered by a test, a signoff row, a fault or a bench that exists in the
repository. Where that does not exist yet, the entry names the key in
``signoff/pending`` that stands for it. When you build the part behind a key,
change the entry to name the test or row that now covers the finding, and
remove the key.

What exists now
===============

The feedback network ``chopamp_rfb`` is built and laid out. The opamp
``chopamp_ota`` and the top cell ``chopamp`` exist as schematics with their
static benches. The items below are the only ones that the tables name as
covering anything today. All other covers are pending keys.

.. list-table::
   :header-rows: 1
   :widths: 22 43 35

   * - Item
     - What it checks
     - Result
   * - drc, lvs and pex of ``chopamp_rfb``
     - The layout of 202 active units and 13 dummies in a common-centroid
       array with a closed p-tap VSS guard ring
     - Pass, LVS matches 215 devices and 7 ports (signoff run of issue 2)
   * - Row ``gain_mismatch``
     - The rfb bench (``benches/rfb.sp``) on the extracted network with wire
       resistance, 30 fixed-seed mismatch samples at tt
     - Pass, 30 values from 39.922 dB to 40.083 dB (signoff run of issue 2)
   * - Fault ``opened_unit``
     - One strap of an R2 string is cut in the built layout
     - Caught by ``spec:gain_mismatch`` at 46.13 dB (signoff run of issue 2)
   * - ``tests/test_guard_ring.py``
     - The KLayout guard-ring rule ``layout/rules/guard_ring.py`` on passing
       and failing layouts
     - Runs with ``make unit``
   * - ``tests/test_rfb_unit.py``
     - Resistance and mismatch sigma of the xhigh_po unit from 300 instances
       in ngspice against a hand calculation from the kit's model equations
     - Runs with ``make unit``
   * - ``tests/test_rfb_bench.py``
     - The rfb bench on the schematic against hand values: nominal gain, an
       opened R2 unit (20 log10 201 dB) and R2 returned to the wrong outputs,
       which must print -200 dB
     - Runs with ``make unit``
   * - Rows ``dc_gain``, ``phase_margin``, ``phase_margin_app``,
       ``cm_phase_margin``, ``cm1_phase_margin`` and ``supply_current`` on
       the schematic
     - The op, stb and stb_app benches at every locked corner, in both
       static phases, with Tian probes in the feedback, sense and CM1 wires
     - Met, pending on the layouts (signoff run of issue 9)
   * - Rows ``phase_lines_op``, ``phase_lines_stb`` and
       ``phase_lines_stb_app`` on the schematic
     - Every phase line within 50 mV of its rail in both static phases
     - Met, pending on the layouts (signoff run of issue 9)
   * - ``tests/test_benches.py``, ``tests/test_ota_benches.py``,
       ``tests/test_stb_lag.py`` and ``tests/test_op_guard.py``
     - The benches on behavioural stand-ins against closed forms, and on the
       opamp against an inductor-opened loop, a hand sum of the supply
       current and a copy of the op bench with HOLD low
     - Runs with ``make unit``
   * - ``tests/test_nmc.py``, ``tests/test_switch_noise.py`` and
       ``tests/test_clock.py``
     - The nested-Miller routine against hand calculations, the switch noise
       screen, and the divider and non-overlap generator at every locked
       corner
     - Runs with ``make unit``
   * - ``tests/test_opamp.py``, ``tests/test_offset.py``,
       ``tests/test_noise.py``, ``tests/test_gain.py``,
       ``tests/test_headroom.py``, ``tests/test_predict.py`` and
       ``tests/test_size.py``
     - The operating point and the design equations against hand values,
       and the optimiser on stand-in models
     - Runs with ``make unit``
   * - ``pirto compare prediction``
     - Predicted gm of the pair, stage 2 and stage 3, unity-gain frequency
       and phase margin against the gm bench and the stb bench on the
       schematic, within 15 % at every locked corner
     - Pass, worst gm3 at ff_hot, ratio 0.929 (run after the signoff run of
       issue 9); runs in ``make test``
   * - ``tests/test_sizing.py``, ``tests/test_netlist.py`` and
       ``tests/test_rfb_equations.py``
     - The sizing loader with the 30 um^2 unit area limit, the unit counts
       of R1 and R2 in the netlist, and the gain spread and R1 noise
       equations against hand values
     - Runs with ``make unit``

Findings of the plan review
===========================

The numbers in the failing cases are those of the plan review. The fixes are
in the architecture document.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - R1
     - The loop-gain probes need a wire that can be cut. In a flat extraction
       of ``chopamp`` the nets between the opamp and the feedback network and
       the CMFB sense nets are inner nets. ``dc_gain`` and the
       phase-margin rows could then be judged on the schematic only.
     - high
     - ``chopamp_ota`` and ``chopamp_rfb`` are separate cells, each with
       pins, a layout and a sign-off entry. ``chopamp`` holds one instance
       of each.
     - ``chopamp_rfb``, ``chopamp_ota`` and ``chopamp`` are sign-off cells
       with their ports, and ``chopamp_rfb`` passes drc, lvs and pex. The stb
       and stb_app benches cut the wires between the cells. The rows
       ``dc_gain``, ``phase_margin`` and ``phase_margin_app`` are met on the
       schematic at every locked corner (signoff run of issue 8) and wait on
       ``pirto:layout:chopamp_ota`` and ``pirto:layout:chopamp``.
   * - R2
     - The output CMFB senses OUTP and OUTM inside the cell. A common-mode
       injection in the feedback wires then measures an outer loop that stays
       tens of dB below 0 dB and does not cross it.
     - high
     - SENSEP and SENSEN are pins of ``chopamp_ota`` and are tied to the
       outputs in ``chopamp``. The common-mode probe is placed in those wires.
     - The stb bench injects the common mode in the SENSEP and SENSEN
       wires. Row ``cm_phase_margin`` is met on the schematic at every locked
       corner, least 68.3 deg at sf_cold (signoff run of issue 8), and waits
       on ``pirto:layout:chopamp_ota``.
   * - R3
     - Each stage-1 output node is 35 MOhm to 76 MOhm. Held by a replica
       bias, its common mode moves by 0.26 V to 1.1 V for 0.1 % mismatch
       between tail and loads, and 1.3 % mirror mismatch drives it to a rail.
       The stage-1 gain is then lost and the stage-2 offset reaches the
       input.
     - high
     - A stage-1 CMFB acts on the load gates, with CM1OUT and CM1IN brought
       out as its break point. Its current is counted in the supply budget
       and its output window in the headroom equations.
     - Row ``cm1_phase_margin``, probed in the CM1OUT to CM1IN wire, is met
       on the schematic at every locked corner, least 80.5 deg at sf_cold,
       and ``supply_current`` includes the loop's 10 uA (signoff run of
       issue 9). The headroom equations give the window
       (``pirto/headroom.py``, ``tests/test_headroom.py``).
       ``chopamp:spec:offset_3sigma`` and ``pirto:check:cm1_window``, a
       check of the stage-1 common mode over the 30 mismatch samples, are
       pending.
   * - R4
     - A minimum transmission gate at ss and 3.0 V has 21 kOhm to 27 kOhm of
       on-resistance. At the input this adds 34 nV/rtHz (2 x 4kT x 27 kOhm at
       125 C), forms a 37 MHz pole with the pair's Cgg that costs about 10
       degrees of margin, and gives about 9 uV sigma of offset where Ron
       mismatch carries bias current.
     - high
     - Switch widths are design variables. The noise equations carry
       2 x 4kT Ron, the nested-Miller equations the pole of Ron with Cgg, and
       the offset equations I x delta-Ron.
     - The switch widths are in ``[chopamp_ota.switch]`` of the sizing.
       ``pirto.nmc`` carries the Ron-Cgg pole (``switch_pole_hz``, tested in
       ``tests/test_nmc.py``), and ``pirto predict`` includes it.
       ``pirto/noise.py`` carries 2 x 4kT Ron and ``pirto/offset.py`` the
       Ron mismatch (``tests/test_noise.py``, ``tests/test_offset.py``).
       ``chopamp:spec:noise_40k`` and ``chopamp:spec:offset_3sigma`` are
       pending.
   * - R5
     - With an NMOS input pair the chopper at the PMOS cascodes carries no
       signal, and swapping its phases changes nothing. A swapped demodulator
       makes the loop positive, and its DC solution, the unstable
       equilibrium, still reads 40.01 dB. A latched output makes log10 fail,
       which counts as a crash rather than a catch.
     - high
     - The fault patches the netlist and layout generators at the chopper on
       the input-pair drains, chosen by its role. The gain bench starts from
       a 10 mV differential kick, applies +1, -1 and +1 mV in one transient
       and prints a signed gain and a finite ``gain_db``.
     - ``pirto:fault:swapped_demodulator`` and
       ``chopamp:spec:closed_loop_gain`` (pending). The existing rfb bench
       already prints a signed ``gain_lin`` and a finite ``gain_db``, and
       ``tests/test_rfb_bench.py`` shows that a network with positive
       feedback reads -200 dB there.
   * - R6
     - 37 offset, 14 gain and 14 fault transients at 60 s each, about 100
       short runs with 4 s of library load each and three fault rebuilds
       need more than 60 minutes on two cores.
     - high
     - The budget has a line for the faults and a 10 minute reserve. Both
       gain polarities share one transient, and a transient is capped at 25 s
       of one thread on the extracted netlist. The measured step times
       replace the budget.
     - ``make test`` prints the time of each step (``step unit: N s``), and
       the step times of each CI run go in the closing note of its issue.
       The budget can only be judged as a whole once ``chopamp_ota`` and its
       transient benches exist.
   * - R7
     - The body mismatch of xhigh_po is about 4.6 %·um/sqrt(W·L). An R1 of
       0.35 um x 1.4 um gives 1.2 dB of gain spread at 3 sigma, against the
       0.2 dB window of the gain rows.
     - medium
     - Units are ``sky130_fd_pr__res_xhigh_po_5p73`` with W·L of at least
       30 um^2. The built unit is 10 um long and 57.3 um^2, which puts R1
       at about 3.55 kOhm at tt. ``gain_mismatch`` is a locked row over 30
       samples, and CMRR is accepted as limited by the topology.
     - Row ``gain_mismatch`` with the rfb bench, fault ``opened_unit`` and
       ``tests/test_rfb_unit.py`` exist. ``pirto:bench:rej``, whose row
       records that ``cmrr_50hz`` is expected to stay unmet with this
       topology, and ``chopamp:spec:closed_loop_gain`` are pending.
   * - R8
     - A low-side ``nfet_g5v0d10v5`` switch of L = 1 um at VGS = 2.7 V and
       VDS = 20 mV gives NaN in .noise at ss and -40 C and a clean value at
       tt. At other biases it reads falsely low, and the noise row can then
       pass on a wrong figure.
     - medium
     - Each switch size is screened at its bias at each locked corner,
       low-side switches start from L = 2 um, and the noise figure is
       compared with Pirto's prediction. NaN entries of the device tables
       are not used.
     - The switch noise screen ``pirto switch-noise``, with
       ``tests/test_switch_noise.py`` (an nfet of L = 0.5 um at VGS 3.3 V
       that reads NaN and a size that reads below half must fail) and
       ``tests/test_ota_benches.py`` (the sizing's switches at the channel
       voltages of the opamp's operating point at every locked corner).
       ``pirto:check:noise_prediction`` for the noise figure and
       ``chopamp:spec:noise_40k`` are pending.
   * - R9
     - Extraction renumbers devices. A binding deck that prints ``@m[gm]``
       voids its run on the extracted netlist and takes ``supply_current``
       down with it.
     - medium
     - No binding deck prints a device parameter. gm is compared on the
       schematic by separate decks run with ``signoff sim --schematic``.
     - The op, stb, stb_app and rfb benches print no device parameter.
       ``benches/gm.sp`` reads gm on the schematic for
       ``pirto compare prediction``, which runs in ``make test``, and no row
       uses it.
   * - R10
     - Noise sources at VINP and VINM are chopped and restored like the
       signal. The chopped reading then equals the unchopped one.
     - medium
     - A command bench adds trnoise current sources across the input-pair
       and load channels behind the input chopper, sized from their .noise
       drain-current density. S3 widens this.
     - ``pirto:bench:trnoise`` for rows ``chopped_noise`` and
       ``trnoise_sizing``, and ``pirto:case:trnoise_coverage`` (pending).
   * - R11
     - A patch of the generated ``sizing.toml`` stops applying after the
       next re-sizing, and the fault then counts as a crash.
     - medium
     - The fault halves Cm1 in the sizing loader, the one place where both
       the netlist and the layout generators read it.
     - ``pirto:fault:halved_cm1`` and ``chopamp:spec:phase_margin``
       (pending).
   * - R12
     - The ss corner was locked with high capacitors only. Slow devices with
       low MIM capacitance give the least phase margin.
     - medium
     - ss_hot uses low resistors and capacitors, and ff_hot uses high ones.
     - The corners are locked in ``chopamp.limits.toml``, and the lock check
       passes in the signoff run of issue 2. ``chopamp:spec:phase_margin``,
       which will run at ss_hot, is pending.

Cases of the second plan review
===============================

The second plan review (issue 6) added the three cases below. They were worked
by hand calculation only. Nothing was simulated for them, because no
amplifier exists yet. The arithmetic is given in each case, with Vos the
stage-1 offset before chopping and D the duty of CLK.

.. list-table::
   :header-rows: 1
   :widths: 5 39 8 25 23

   * - ID
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - S1
     - CLK sets the chopping phases directly, and the pin table gives 50 %
       duty with no tolerance. Because the offset passes only the
       demodulator, (2D - 1) x Vos remains after averaging. With
       Vos = 3 mV, a duty of 51 % leaves 0.02 x 3 mV = 60 uV, above the
       50 uV offset limit, and 55 % leaves 0.10 x 3 mV = 300 uV. At 3 mV the
       whole limit is used up when 2D - 1 reaches ±50 uV / 3 mV = ±1.7 %,
       that is a duty of 50 ± 0.83 %. The planned offset bench drives an
       ideal 50 % pulse, so it cannot show this.
     - high
     - State a duty tolerance for CLK, carry the (2D - 1) x Vos term in the
       offset equation and run the offset bench at both ends of the
       tolerance. The other choice is an 80 kHz clock divided by two inside
       the block, which gives 50 % duty whatever the duty of CLK.
     - ``pirto:case:clock_duty``, with ``chopamp:spec:offset_nominal`` and
       ``chopamp:spec:offset_3sigma`` (pending).
   * - S2
     - No differential input range is set. A type K couple at 500 C gives
       20.644 mV against a 0 C reference junction, about 20.6 mV. At a gain
       of 100 the outputs are 2.06 V apart, which at VDD = 3.0 V and
       VCM = 1.5 V puts them at 1.5 - 1.03 = 0.47 V and 1.5 + 1.03 = 2.53 V.
       A stage-1 offset of 3 mV adds a 40 kHz ripple of up to
       3 mV x 100 / 2 = 0.15 V on each output, and the outputs then reach
       0.32 V and 2.68 V, 0.32 V from each rail. The planned gain bench applies
       1 mV without mismatch, so it cannot show this.
     - high
     - State the differential input range in the pin table of the project
       docs. Size stage 3 and the output CMFB sense for that range plus the
       ripple, and run the gain bench at both ends of the range with
       mismatch at 3.0 V.
     - ``pirto:case:input_range``, with ``chopamp:spec:closed_loop_gain``
       (pending).
   * - S3
     - The planned trnoise bench adds sources for the input pair and the
       loads only. R1, the input switches and the flicker noise of the
       cascodes, which is not chopped, are left out. The chopped figure
       therefore reads low. With R1 = 3.55 kOhm, the two R1 legs alone give
       sqrt(2 x 4 x 1.381e-23 J/K x 300.15 K x 3.55 kOhm) = 10.85 nV/rtHz at
       27 C, which is (10.85 / 40)^2 = 7.4 % of the noise power that the
       ``chopped_noise`` limit allows. Each R2 string adds
       4kT R2 x (R1/R2)^2, that is 1 % of the power of its R1 leg.
     - medium
     - Add trnoise sources for R1, R2, the input switches, both cascode
       pairs and every device that matters in a low-frequency .noise
       breakdown, and state the band of the chopped figure.
     - ``pirto:case:trnoise_coverage``, with ``pirto:bench:trnoise``
       (pending).

Review of the second plan change
================================

One reviewer read the change that answered S1 to S3 (an 80 kHz CLK divided by
two, the input range with the cold junction on the die, the trnoise coverage)
and probed a plain toggle flip-flop and single devices on the kit models. The
numbers below are that review's. The fixes are in the architecture document.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - R13
     - A divider held still has no defined phase. An operating point of a
       toggle flip-flop with CLK static sat at 1.517 V on every node at tt
       and at 1.697 V at ff_hot, so the choppers were half on, the input
       gates floated and only one phase could ever be reached.
     - high
     - HOLD and PHASE set and reset both latches of the divider. Every
       static bench drives HOLD high, runs once per phase and prints the
       levels of the four phase lines, and a project row holds them within
       50 mV of their rails.
     - Rows ``phase_lines_op``, ``phase_lines_stb`` and
       ``phase_lines_stb_app`` (``phase_rail_mv`` of each static bench),
       met on the schematic at every locked corner with at most 0.08 mV
       (signoff run of issue 8) and pending on the layouts.
       ``tests/test_ota_benches.py`` runs a copy of the op bench with HOLD
       low, a deliberate test bug, on the real netlist, and
       ``tests/test_clock.py`` holds the divider at every corner.
   * - R14
     - Full scale with ripple is never simulated where the output is
       weakest. A 3 sigma stage-1 offset of 5.7 mV gives 0.29 V of ripple per
       output at a noise gain of 101. With 22.2 mV in at 3.0 V each output
       must then reach 0.10 V and 2.90 V, yet the mismatch gain runs sat at
       tt and the corner runs had no mismatch, so a clipping output stage
       passed every row.
     - high
     - The headroom module carries the ripple term at every corner. The
       30-sample gain row runs at ss_cold, and the crossing run adds the gain
       bench with mismatch at every 3.0 V corner.
     - ``pirto/headroom.py`` with ``tests/test_headroom.py``, and the
       headroom row of the optimiser. ``chopamp:spec:closed_loop_gain``
       and ``pirto:case:input_range`` are pending. The output sense of
       ``chopamp_ota`` is resistive, so it stays linear over the span.
   * - R15
     - The new runs broke the CI budget. 118 transients at 25 s and 95 short
       runs came to about 29 minutes on two cores against 22 minutes for
       benches, and a trnoise record from 10 Hz needs at least 100 ms, about
       12 minutes a run.
     - high
     - trnoise is measured from 100 Hz in CI with an NT of 0.5 us and has its
       own budget line. The CLK duty is checked on the phase lines without
       mismatch. Binding transients are capped at 15 s, and every bench
       states ``minutes``.
     - The op, stb and stb_app benches state ``minutes``. ``make test``
       prints the time of each step, and the closing note of each issue
       gives them. The transient benches are pending (``chopamp:spec:offset_3sigma``,
       ``chopamp:spec:closed_loop_gain``, ``chopamp:spec:startup`` and
       ``pirto:bench:trnoise``).
   * - R16
     - trnoise sources were picked by their share at low frequency. R1 holds
       0.8 % of the 10 Hz to 1 kHz power beside a pfet pair but 31 % at
       40 kHz, so leaving it out passed the 5 % rule and read a true
       45 nV/rtHz as 37 nV/rtHz.
     - medium
     - Sources are picked by their share at low frequency or at the chopping
       frequency (40, 120 and 200 kHz weighted 1, 1/9 and 1/25), and the
       static comparison is also made near 40 kHz.
     - ``pirto:case:trnoise_coverage`` with ``pirto:bench:trnoise``
       (pending), until the trnoise bench exists with a case that drops the
       source of R1 and must fail.
   * - R17
     - The input range left out the cold junction on the die. The input is
       E(T_hot) - E(T_die), so 500 C against a die at -40 C gives 22.17 mV
       and -270 C against 125 C gives -11.58 mV (NIST type K), and a circuit
       that clipped above 20.6 mV passed.
     - medium
     - The input range is -11.6 mV to +22.2 mV, the gain bench has levels at
       both ends, and the output span is 0.39 V to 2.61 V at 3.0 V before
       ripple.
     - ``chopamp:spec:closed_loop_gain`` and ``pirto:case:input_range``
       (pending), until the gain bench and its project row at ss_cold exist.

Findings of the issue 8 runs
============================

These came from the benches of ``chopamp_ota`` on the schematic, run with
``signoff sim`` at tt with 30 fixed-seed mismatch samples and at every locked
corner, and from ``tests/test_ota_benches.py``.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - F1
     - The operating point can land on a false solution. With mismatch seed
       20 at tt, the op bench's phase-1 point has VOUTP at 0.6 mV, VOUTM at
       -0.77 V, SUMP at 4.69 V and 1.3 mA flowing into the VDD source, and
       the old op bench still printed a supply current from the other phase.
       The stb_app bench gave no margin for seeds 20 and 26. From zero, plain
       Newton steps had also overflowed the voltage-dependent body of an
       xhigh_po unit (an ngspice error that voids the run) in 2 of 30 op
       samples.
     - high
     - The static benches start with the outputs at VCM (``.nodeset``), and
       stb_app, which simulates the extracted network, also clamps the
       opamp's outputs and inputs to the rails with bench diodes (without
       them ff_hot found a false point). The output sense uses high_po, and
       the op bench refuses an operating point whose output common mode is
       100 mV or more from VCM (``out_cm_mv``). The false point itself is
       not removed.
     - ``tests/test_op_guard.py`` (a CMFB reference shifted by 90 mV must
       print, by 110 mV must not). ``pirto:case:false_operating_point``
       (pending) until an operating-point method holds all 30 samples.
   * - F2
     - Under mismatch the differential loop gain has a low-frequency
       doublet, and its phase at 0.1 Hz reached -129 deg in phase 2 of seed 1.
       The stb bench judged the sign of the loop by the real part at 0.1 Hz
       and 1 Hz, so it printed no ``a0_db``, ``ugf_hz`` or ``pm_deg`` for
       every sample.
     - medium
     - The stb and stb_app benches judge the sign by a phase window (lag
       under 175 deg and lead under 45 deg at 0.1 Hz and at 1 Hz). Over 30
       samples at tt, ``pm_deg`` then reads 68.4 deg to 69.7 deg.
     - ``tests/test_stb_lag.py``, a stand-in with a lag network whose phase
       is -130 deg at 0.1 Hz and -132 deg at 1 Hz, which the old rule
       refused.
   * - F3
     - Each class-AB output unit carries 7.14 uA at tt against the 5 uA of
       its replica, because the output devices (L = 0.5 um) sit at VDD/2
       while the replica sits at its own VGS. The outputs draw 114 uA for
       80 uA, and the op bench reads 254.7 uA against a hand sum of
       221.3 uA, 15.1 % over the 15 % that the test allows.
     - low
     - The operating point of ``pirto/opamp.py`` reads the output current
       from the replica's gate voltage at a drain voltage of VDD/2. For the
       issue 9 sizing it predicts 229.8 uA at tt against 233.8 uA from the
       op bench. The hand sum stays a listed miss, now 16.2 % under.
     - ``tests/test_ota_benches.py::test_op_supply_against_prediction``
       (5 %), and ``tests/test_ota_benches.py::test_op_supply_against_hand_sum``,
       a listed miss (strict xfail).

Findings of the issue 9 runs
============================

These came from the design equations run on the issue 8 sizing with
``pirto predict``, and from the signoff runs of the sizing that
``pirto size`` wrote.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - F4
     - The residual offset of the issue 8 sizing is predicted at 121.0 uV
       (3 sigma) at ss_hot, against the 50 uV limit. The p cascodes
       (4 x 10/1 um) are not chopped, and at ss_hot with low resistors the
       loads sit at VDS 0.351 V against a Vdsat of 0.261 V, so their gds
       (4.3 uS) refers the cascode mismatch to the input with a gain of
       only 64.
     - high
     - ``pirto size`` holds the residual under 25 uV at every corner. The
       issue 9 sizing has p cascodes of 6 x 10/2 um and is predicted at
       23.6 uV at ss_hot.
     - The offset row of the optimiser (``pirto/predict.py``), and
       ``chopamp:spec:offset_3sigma`` (pending) until the offset bench
       exists.
   * - F5
     - Equation 3.21 of the thesis weights a cascode's threshold mismatch by
       gm_c / (1 + gm_c / (gds_below + gds_c)) / gm1, which keeps the
       cascode's own gds. With the output held by the loop the current
       error is dVt x gds_below / gm1. Here gds_c is 0.5 to 3.4 times
       gds_below, so the thesis weight reads 1.5 to 4.4 times high for the
       residual.
     - medium
     - The residual uses the held-output weight. The unchopped sum keeps
       Equation 3.21, where the cascode terms are small beside the pair and
       loads.
     - ``tests/test_offset.py::test_residual_weight_below_equation_3_21``
       (hand values). The offset bench of the next issue is the comparison
       with simulation (``chopamp:spec:offset_3sigma``, pending).
   * - F6
     - In the issue 8 sizing the stage-2 sink sits 1 mV above its Vdsat at
       ss_hot, and the stage-2 p cascode 1 mV below it at fs_hot. The
       benches still met their rows, so the margins were never seen.
     - medium
     - Both cascode drop resistors are design variables, and every device
       must keep 50 mV in the optimiser. The issue 9 sizing keeps 64 mV or
       more at every locked corner.
     - The headroom row of the optimiser and ``tests/test_headroom.py``.
   * - F7
     - With the issue 9 sizing, the stb_app bench at sf_cold found a false
       operating point in phase 2 after gmin stepping failed, and printed no
       margin. The singular-matrix warnings name nets of the extracted
       network that only dummy units touch.
     - medium
     - stb_app ties every node to ground through 1 TOhm
       (``.option rshunt=1e12``). At tt the margin is unchanged
       (88.9502 deg with and without it), and sf_cold then reads
       88.86 deg.
     - Row ``phase_margin_app`` at sf_cold in the whole signoff run.
   * - F8
     - stb_app with 30 mismatch samples at tt (``signoff sim ... stb_app
       --samples 30``, not part of CI) prints no margin for samples 2 and 9.
       In phase 2 of sample 2 the operating point has OUTP at 4.07 V and
       OUTM at 0.0 V, with the stage-1 outputs at 3.30 V and 2.44 V. It is
       found whichever phase is solved first and with the stage-1 outputs
       nodeset at vref1. The op and offset_static benches, which use the
       schematic network, find the true point in all 30 samples (output
       common mode at most 24.5 mV from VCM). The other 28 stb_app samples
       read 88.93 deg to 88.97 deg.
     - medium
     - None yet. OUTP above VDD cannot be a physical state of this circuit,
       so the solution is taken for a convergence failure on the extracted
       network, which F1 already names.
     - ``pirto:case:false_operating_point`` (pending).

Adding an entry
===============

When a review, a run or a failed case shows a new problem, you add one entry
to the table of that review, or a new table with a new ID letter for a new
review. The entry gives:

* the failing case, with the numbers that make it fail and the run or hand
  calculation that gave them,
* the severity,
* the fix in the design, or the reason why there is none,
* what covers it, as a test, signoff row, fault or bench that exists now, or
  the ``signoff/pending`` key that stands for it.

If nothing covers the finding yet, add its key to ``signoff/pending`` in the
same change, in the form used there (``chopamp:spec:ROW`` for a row,
``pirto:case:NAME`` for a case). When the covering item exists, replace the
key in the entry with it, and name the run that made any figure you quote.
