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
benches. The items below are the only ones that the tables name as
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
   * - Rows ``noise_40k``, ``offset_3sigma``, ``offset_nominal``,
       ``closed_loop_gain`` and ``startup``
     - The noise bench (.noise with the thermal noise of the xhigh_po
       units added) and the offset, gain and startup transients, whose
       records ``benches/chopped.py`` checks for phase edges and rails
       before it prints the figures
     - Met, pending on the layout of ``chopamp``: noise at most
       29.31 nV/rtHz (fs_hot), offset 9.68 uV at 3 sigma over 30 samples
       at tt, gain 39.991 dB to 40.000 dB, start-up at most 11.39 us
       (ss_cold) (signoff run of issue 16)
   * - Project rows ``fullscale_gain`` and ``clock_duty``
     - The static full-scale bench with 30 samples at ss_cold, and the duty
       bench at 40 % and 60 % CLK duty with \|2D - 1| under 1e-3
     - ``fullscale_gain`` met on the schematic, 39.9196 dB to 40.0581 dB
       over the 30 samples (F17, pending on the layout of ``chopamp``);
       \|2D - 1| at most 4.9e-5 (fs_hot) (signoff run of issue 16)
   * - Faults ``halved_cm1`` and ``swapped_demodulator``
     - Cm1 halved in the sizing loader, which must fail
       ``spec:phase_margin``, and the phases of the chopper at the
       input-pair drains swapped in the netlist, which must fail
       ``spec:closed_loop_gain``
     - Both caught: ``halved_cm1`` by ``spec:phase_margin`` at 5 of 7
       corners, least 43.92 deg at sf_cold; ``swapped_demodulator`` by
       ``spec:closed_loop_gain`` at -200 dB at all 7 corners, latched at
       the rails (whole signoff run of issue 16)
   * - ``pirto:check:cm1_window``
     - The stage-1 output common mode of each of the 30 offset samples
       inside the window of ``pirto/headroom.py``
     - Pass, 1.966 V to 1.993 V inside 1.373 V to 2.610 V; runs in
       ``make test`` after the sign-off
   * - Bench start points
     - ``pirto nodeset`` writes ``build/nodeset/chopamp.ns`` from the tt
       operating point of the schematic, ``build/nodeset/chopamp_ss_cold.ns``
       from ss_cold for the fullscale bench, and
       ``build/nodeset/chopamp_ota.ns`` with the point of the run's own
       corner at ss_cold, ff_cold and sf_cold and the tt point elsewhere,
       selected in the deck by the kit's corner parameters. Every amplifier bench includes its file, starts
       both outputs and both summing nodes at VCM, and refuses a run with
       any of them more than 0.3 V outside the rails.
     - Built by ``make build``
   * - ``tests/test_chopped.py``, ``tests/test_transient_guards.py``,
       ``tests/test_noise_bench.py``, ``tests/test_fullscale_bench.py``,
       ``tests/test_rail_guard.py`` and ``tests/test_cm1_window.py``
     - The edge and rail guards of the transients, with a copy of the
       offset deck whose step glitches the divider and a copy started in
       the false state, the added noise part against a linear-resistor
       deck, the refusal of a negative full-scale gain and of an unsettled
       full-scale level, the refusal of
       a false state by the static benches, and the window check on
       prepared logs
     - Runs with ``make unit``; the flipped stage-1 case of the fullscale
       test is a listed miss (R30)
   * - ``doc/budget.md``
     - The time of every bench on two cores
     - Times of the CI run of issue 16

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
     - None in the circuit. The point is the false state of the xhigh_po
       model (R24). stb_app starts from the tt operating point written by
       ``pirto nodeset`` and refuses a point more than 0.3 V outside the
       rails.
     - stb_app with 30 samples at tt, and at every corner with one cascode
       unit's drain and source swapped, all on the true point
       (``doc/operating_point.md``, runs of issue 16); without the start
       point, samples 2 and 9 fall into the false state again and are
       refused.

Findings of the issue 16 runs
=============================

These came from the chopped benches and their trial runs on the schematic,
and from the helpers' probes of the static benches (issue 16).

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - F9
     - A PULSE source of a 12.5 us period from 1 us drops the breakpoint at
       the end of its eighth rising edge (88.5 us): the first step after that
       edge is 1.97 ns against 0.5 ns at every other edge (a 1 kOhm, 1 pF
       probe deck). At that edge the divider skipped a toggle in gain runs
       at tt and ss_hot, even with chgtol of 1 fC, so the level averages
       read 2 % low, and earlier trial runs landed in the false state or
       glitched at later edges.
     - high
     - Every chopped deck writes CLK as a PWL source, edge by edge, which
       keeps every breakpoint.
     - The edge check of ``benches/chopped.py``, which refused those runs;
       gain, offset, startup and duty runs at every corner with all edges
       present (signoff run of issue 16).
   * - F10
     - The start-up ramp at a 1 us maximum step left the ramp at ss_cold and
       sf_cold at about 0.9 V of VDD in a state with both outputs near
       -0.85 V and the summing nodes near -1.1 V, which held to the end of
       the run.
     - high
     - The start-up bench runs at a 200 ns maximum step, which follows the
       true path (settled at 11.39 us at ss_cold). Clamp diodes at the
       outputs and summing nodes were tried and dropped: they made the
       ff_cold run several times slower, and with 100 Ohm in series they
       held the outputs at 0 V.
     - The rail guard, which refused both runs; row ``startup`` at every
       locked corner.
   * - F11
     - The static full-scale bench cannot show the swapped demodulator by
       the sign of its gain (R30): the gains read +99.9997 to +99.9999 at
       tt on the transistor netlist with the fault.
     - low
     - None in the static bench. The chopped gain bench starts from a kick
       and catches the fault.
     - Fault ``swapped_demodulator`` on ``spec:closed_loop_gain``; the listed
       miss in ``tests/test_fullscale_bench.py``.
   * - F12
     - With two chopping periods per level the gain bench read 39.799 dB at
       fs_hot, under the 39.8 dB limit, because the closed loop settles with
       a time constant of about 8 us there and 0.69 mV of the 10 mV kick was
       left at the 0 V level.
     - medium
     - Four periods at the 0 V level and three at each other level, the
       last one averaged: 39.991 dB at fs_hot.
     - Row ``closed_loop_gain`` at every locked corner.
   * - F13
     - The kit's xhigh_po body has tc1 of -1.47e-3 - 5e-7 times the sheet
       resistance, about -2.5e-3 per K, not -1.47e-3 as the plan's hazard
       gives. ngspice applies neither, so the added R1 noise reads about 8 %
       low at -40 C and 13 % high at 125 C (hand calculation).
     - low
     - None; the totals stay under 30 nV/rtHz against 40 nV/rtHz, and
       ``doc/noise.md`` gives the correction.
     - ``pirto:check:noise_prediction`` (pending), where the absolute R1
       over temperature enters the noise equation.
   * - F14
     - Seven unused ``.param`` lines added to the deck of full-scale sample
       12 at ss_cold changed its mismatch: the gain read 99.35 where it had
       read 100.17 with the same seed, and phase 2 was refused in the false
       state. With the per-corner selectors in every bench, offset_3sigma
       read 6.47 uV against 9.68 uV, because the 30 samples were other
       samples.
     - medium
     - The selector parameters go only into ``chopamp_ota.ns``, whose
       benches run no mismatch rows; the benches of chopamp keep start files
       without parameters, so their samples stay. Any parameter added to a
       deck of a mismatch row draws new samples, and its figures are then
       those of another draw.
     - ``tests/test_nodeset.py`` (no parameter in ``chopamp.ns`` and
       ``chopamp_ss_cold.ns``); offset_3sigma of the CI run of this change.
   * - F15
     - Started at the tt point, the op bench with HOLD at 0 V (a deliberate
       test copy) lands at tt in the phase that PHASE selects, in both
       phases, so ``phase_lines_op`` passes; without a start it landed at
       mid-rail and failed. At ff_hot it lands in phase 2 twice and fails.
     - low
     - None: a static operating point cannot tell a held divider from a
       free one whose latches settle the right way. The chopped benches
       count the phase edges of a running divider.
     - Listed miss ``test_hold_low_fails_the_phase_line_row[tt]`` in
       ``tests/test_ota_benches.py``; the ff_hot case passes.
   * - F16
     - At fs_hot the op and noise benches needed gmin stepping from the
       fs_hot operating point as their start, even at the full printed
       precision, where the tt point solved directly (op 12 s against 3 s,
       noise 37 s against 11 s).
     - low
     - Only the cold corners take their own point.
     - The per-bench times of the CI run in ``doc/budget.md``.
   * - F17
     - The DC sweep of the full-scale bench cannot solve a level away from
       0 at ss_cold with mismatch. Newton stops on a singular matrix at an
       xhigh_po body node (``xdut.xrfb.xr2p2.x0.t1`` in sample 1), and the
       gmin stepping that follows costs 32 s to 60 s of one thread a sample.
       In sample 14 it left phase 2 in the false state, 1.4 V outside the
       rails, so ``fullscale_gain`` could not be measured. In a trial of
       ngspice's transient operating point at each level (``optran``),
       a 30 us run put sample 1 in the false state and a 20 us run read
       39.80 dB where the sweep reads 40.02 dB.
     - medium
     - Each phase is one transient from its operating point at 0 V. The
       input is held at 0 V for 30 us, then ramped in 5 us to each level and
       held for 60 us, and every level is read at the end of its hold. A
       phase whose output moves more than 1 mV over the last 10 us of a hold
       is refused. The 30
       samples all read, 39.9196 dB to 40.0581 dB, the 29 that the sweep
       measured within 0.0001 dB of their sweep values, and the output moved
       25 uV to 45 uV over the last 10 us. A sample takes 13 s to 22 s of one
       thread (``signoff sim ... fullscale --corner ss_cold --samples 30``
       with six runs side by side).
     - Row ``fullscale_gain`` on the schematic; the settling refusal just
       past and inside 1 mV at each of the three levels in
       ``tests/test_fullscale_bench.py``.

Review of the full-scale bench change
=====================================

The held-level transient of F17 was read by a reviewer with no part in it,
who ran its 30 samples at ss_cold and copies of samples 14 and 22 by hand
(longer holds, a smaller step, no inner-net start, the demodulator swapped
in either or both phases). The held levels matched the DC solution wherever
it converged, and the swapped demodulator on the transistor netlist ran to
a rail and was refused for a negative gain in every case.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - V1
     - The zero level is read at the operating point at t = 0, which no
       guard checks. If Newton, gmin and source stepping all fail, ngspice
       falls back to a short transient and takes its end as the operating
       point, with only a note. Forced in a copy of sample 22
       (``optran 0 0 0 100n 10u 0`` before phase 2), the zero level read
       4.625 mV against 5.504 mV, and fullscale_db read 39.913 dB against
       39.9196 dB with every guard passing (39.8879 dB with a 2 us
       fallback). No sample of the 30 took the fallback, but the phase-1
       operating point of every sample needed true gmin stepping.
     - low
     - Hold 0 V for about 30 us, read the zero level at the end of that
       hold, and add its last 10 us to the settling guard.
     - Built: the zero level is held for 30 us and read at its end, inside
       the settling guard. The same copy of sample 22 with the fallback
       forced (10 us and 2 us) then reads 39.9196 dB, as without it, and
       settle_uv 28 and 45. The settling cases of the zero level in
       ``tests/test_fullscale_bench.py`` (900 uV and 1100 uV in 10 us) read
       900.005 and 1100.01, and the second is refused.

Review of the layout plan and runs of the opamp
===============================================

The layout plan added the cell hierarchy (``chopamp_input``,
``chopamp_clock``, ``chopamp_ota``, ``chopamp_rfb``, ``chopamp``), a
common-centroid rule and a budget for the chopped transients. It was read
against the requirements with the signoff help and single-device probes of the
kit models. Runs of the opamp on the schematic with decks outside the benches
(power-up and latch transients, a chopped offset transient, .noise, single
resistors and devices) gave the other findings. The numbers are those of the
review, and the fixes are in the architecture document.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - R18
     - In a signoff run an extraction replaces a cell only where a deck
       instantiates that cell by name, and a cell without a layout brings
       all of its children as schematics. With ``chopamp_input`` laid out
       alone, the stb and offset benches would still simulate the whole
       opamp from schematics, and the offset reported for the extraction
       would be the schematic offset. For the same reason, a bench that
       names ``chopamp`` runs ``chopamp_rfb`` from its schematic until
       ``chopamp`` is laid out, although the network has a layout of its
       own.
     - high
     - Until ``chopamp`` is laid out, every amplifier bench instantiates
       ``chopamp_ota`` and ``chopamp_rfb`` by name and wires them as
       ``chopamp`` does. Once ``chopamp`` has its layout, the benches
       instantiate ``chopamp``. The benches are timed again on two cores
       after each of these two steps.
     - stb_app names both cells and runs on the extracted ``chopamp_rfb``
       today (F7). The op, noise, fullscale, offset, gain and startup
       benches still name ``chopamp``, so they do not carry the fix yet,
       because the extracted network would add about 28 % to every chopped
       transient of a budget that is already full. They stand under
       ``pirto:case:bench_hierarchy`` (pending) until ``chopamp_ota`` is laid
       out. The bench log that names the extracted netlists, and the
       nominal offset on the extraction printed beside the schematic value,
       wait on ``pirto:layout:chopamp_ota`` and ``pirto:layout:chopamp``
       (pending).
   * - R19
     - The systematic offset of a layout and the mismatch spread need not
       peak at the same corner. Take a layout that adds +5 uV at tt and
       +30 uV at ff_hot, with a mismatch sigma of 13 uV. CI then sees
       5 + 3 x 13 = 44 uV from the 30 samples at tt and 30 uV from the
       nominal run at ff_hot, and passes both, while the 3 sigma offset at
       ff_hot is 30 + 39 = 69 uV.
     - medium
     - Before release 0.2, the offset part of the crossing run (30 mismatch
       samples at every locked corner) is repeated on the extraction, with
       its results in ``doc/corners.md``. CI keeps the 30 samples at tt and
       the nominal run at every corner.
     - Rows ``offset_3sigma`` (30 samples at tt) and ``offset_nominal``
       (every locked corner) hold the CI part. The
       crossing run on the extraction waits on ``pirto:run:crossing`` and
       ``pirto:layout:chopamp`` (pending).
   * - R20
     - The kit's pfet model gives a large impact-ionisation current (isub)
       in its 1 um to 2 um length bin. At ff and -40 C, with W = 10 um,
       VSG = 1.5 V and VSD = 3.0 V, the drain current exceeds the
       source current by 28 % at L = 1.7 um, 68 % at 1.89 um and 15 % at
       2.0 um, against 0.001 % at 4 um. Gain follows the conductance at the
       drain terminal, and at L = 1.7 um and VSD = 1.9 V that conductance
       is 2.6 times the channel gds while isub is still under 1 % of the
       current. A sizing made from the channel gds of the tables then
       overstates the gain of such a device.
     - medium
     - The tables store the drain-terminal current and gds beside the
       channel values. The headroom module flags a device whose drain gds
       exceeds its channel gds by more than 10 % at any corner or at the
       output span. A pfet that sees more than 1.5 V is kept out of lengths
       from 1.3 um to 2.0 um.
     - Nothing yet. ``pirto/sweep.py`` stores the channel current and gds
       that the BSIM4 instance reports (``id_a`` and ``gds_s``), no table
       holds a drain-terminal quantity, and ``pirto/headroom.py`` has no
       drain-gds flag. The table test against a direct ngspice operating
       point and the headroom test stand under ``pirto:check:drain_gds``
       (pending).
   * - R21
     - The plan did not say that the project's own layout rules run on the
       layouts just built, so a rule could pass its test layouts while the
       built cell went unchecked. The orientation clause of the
       common-centroid rule compared each finger with its partner. In a row
       with shared diffusions, neighbouring A and B fingers have their
       sources on opposite sides, so a correct ABBA row over BAAB failed.
     - medium
     - Both rules run in ``make test`` on the layouts just built.
       Orientation is checked by counting, in every row, the fingers of
       each input device that have their source on the left, and the two
       counts must be equal.
     - The guard-ring rule ``layout/rules/guard_ring.py`` runs on
       ``build/layout/chopamp_rfb.gds`` in the guard-ring step of ``make``
       and ``make test``, and ``tests/test_guard_ring.py`` includes a ring
       with a gap, a missing file and a truncated or garbled GDS. The
       common-centroid rule is not written yet (``layout/rules/`` holds the
       guard-ring rule only). It comes with the layout of
       ``chopamp_input`` under ``pirto:layout:chopamp_ota`` (pending), with
       cases of two swapped fingers and a missing dummy.
   * - R22
     - stb_app spent 4 to 12 minutes of one thread per run in its operating
       point, the largest item of the budget. RC extraction adds nodes to
       that solve, and shortening a transient does nothing for an operating
       point.
     - medium
     - A faster operating point is a listed lever, with a start from the
       schematic operating point and no singular node. Every bench logs its
       own time.
     - stb_app ties every node to ground through 1 TOhm (F7).
       ``pirto nodeset`` writes the start points from the tt operating point
       of the schematic in ``make build``, and the amplifier benches include
       them, which cut the operating point of ``chopamp`` at tt from about
       9 s to 0.3 s. The benches of chopamp_ota start from the point of
       their own corner at the cold corners, which cut stb_app at ss_cold
       from 202 s to 23 s (``doc/operating_point.md``). stb_app also allows 1000 Newton iterations before gmin
       stepping. Every bench logs its analysis time, and the per-bench
       times on two cores are in ``doc/budget.md``.
   * - R23
     - The body of the kit's xhigh_po unit is a voltage-dependent
       expression, and ngspice counts only the head resistors of the unit as
       noise sources. A single xhigh_po unit shows no body term in .noise,
       where a high_po unit shows one. The noise figure of ``chopamp``
       therefore leaves out 2 x 4kT R1, about 10.8 nV/rtHz for R1 near
       3.5 kOhm at tt, against a 40 nV/rtHz limit.
     - high
     - The noise bench adds 2 x 4kT R1 (1 + R1/R2), with R1 and R2 measured
       in the same run (see R27). It prints the simulated part, the added
       part and their sum in power, and the sum feeds the row. The high_po
       units of the output sense and Rm keep their body noise in .noise.
     - Row ``noise_40k`` with the noise bench, and
       ``tests/test_noise_bench.py``, which compares the added part with
       .noise of a network of linear resistors
       (``tests/cases/noise_linear_rfb.sp``) and shows that .noise of the
       xhigh_po network holds its head resistors only.
       ``pirto:check:noise_prediction``, the comparison with
       ``pirto/noise.py``, is pending.
   * - R24
     - The body resistance of the kit's xhigh_po model falls as the voltage
       across a unit rises and turns negative at high voltage. A Newton
       step that goes far enough can land in a state where units sit at
       tens of volts and act as sources. The state was reached three times.
       stb_app at tt found it in 2 of 30 mismatch samples (OUTP 4.07 V,
       OUTM 0 V, the point of F8). A chopped offset transient at ss_hot
       started sample 1 with the outputs 4 V apart and never left. A
       power-up ramp at ff_cold put the outputs at 4.77 V on a 3.6 V supply,
       with units of R2 at about 33 V. Started with its outputs at the rails
       and the supplies up, the amplifier recovered in 24 us to 36 us at tt,
       ss_hot and ff_cold, so no latched state of the circuit itself was
       found.
     - high
     - Every bench starts from a nodeset with both outputs and both summing
       nodes at VCM, and voids a run in which an output or a summing node
       is more than 0.3 V outside the rails. The start-up row must still be
       shown at ff_cold with a bench setting that avoids the state, or it
       stays pending with the kit model named as the reason.
     - The nodeset and the 0.3 V rail guard of the amplifier benches, with
       ``tests/test_rail_guard.py`` (the static benches refuse a false
       state) and ``tests/test_transient_guards.py`` (a copy of the offset
       deck started in the false state by ``.ic`` is refused).
       ``tests/test_op_guard.py`` holds the output common-mode guard of the
       op bench. Rows ``startup`` and ``offset_nominal`` are met at every
       locked corner. The start-up bench needs a 200 ns step: at 1 us,
       ss_cold and sf_cold left the ramp at about 0.9 V of VDD in a false
       state (outputs near -0.85 V, summing nodes near -1.1 V), which the
       guard refused (``doc/chopped.md``). stb_app found its true point for
       all 30 samples at tt and at every corner with one stage-1 cascode
       unit's drain and source swapped (``doc/operating_point.md``), so
       ``pirto:case:false_operating_point`` is closed.
   * - R25
     - The plan gave a chopped transient 15 s of one thread. 80 us of
       ``chopamp`` at tt on the schematic took 63 s with a 20 ns step, and
       47 s with a 200 ns step and trtol of 1, which gave the same offsets
       within 0.1 uV. A 100 ns step at the default trtol let the divider
       glitch, and a sample that reads 9 uV then read 146 uV.
     - high
     - The budget is given in minutes of one thread at the measured cost.
       Every chopped bench counts the phase edges and refuses a run with an
       edge missing or unevenly spaced. A profiling run put three quarters
       of the cost in the kit's xhigh_po expression resistors (16.5 s with
       linear resistors in their place), so the levers are the step control
       and the run length, not the clock path.
     - ``benches/chopped.py`` checks every phase line of each chopped
       transient against the CLK edges and the chopping period before it
       prints a figure. ``tests/test_chopped.py`` covers the check on
       synthetic records, and ``tests/test_transient_guards.py`` runs a copy
       of the offset deck with a step setting that skips a divider edge,
       which must be refused. The runs of issue 16 also found that a PULSE
       source drops the breakpoint at the end of its eighth rising edge
       (88.5 us), where the divider skipped an edge in gain runs at tt and
       ss_hot; every chopped deck now writes CLK edge by edge
       (``doc/chopped.md``). The per-bench times are in ``doc/budget.md``.
   * - R26
     - Thirty chopped gain transients of four levels at ss_cold take about
       140 s each, about 70 minutes of one thread, which does not fit the CI
       budget.
     - medium
     - A static full-scale bench runs at ss_cold with 30 samples. Each
       static phase holds the output at one end of the ripple envelope, so
       the two phases bound it, and the incremental gain must stay within
       0.2 dB of 40 dB. The chopped gain run with 30 samples moves to the
       crossing run.
     - Project row ``fullscale_gain`` with the fullscale bench, 30 samples
       at ss_cold, and ``tests/test_fullscale_bench.py``. The row is met on
       the schematic since the levels are held in a transient (F17), and it
       waits on the layout of ``chopamp``. The chopped gain bench with 30
       samples at ss_cold waits on ``pirto:run:crossing`` (pending).

Review of the bench and budget change
=====================================

The change that answered R23 to R26 was read again, with a static full-scale
probe at ss_cold on the schematic and on the extracted network (nominal and
two mismatch samples), and with .noise of the network built from linear
resistors. The static bound of R26 held. The chopped output reached about
0.78 of the static levels with no overshoot, and one sample reached 0.367 V
and 2.647 V with its common mode within 7.7 mV of VCM.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - R27
     - A unit of R2 reaches the input with the weight (R1/R2)^2 in power.
       In .noise of the linear-resistor network (gain 99.95), the 200 units
       of R2 add 1.08 nV/rtHz against 10.77 nV/rtHz from both R1. Adding
       4kT R for each of the 202 units without the weight gives
       108.3 nV/rtHz, so a design of 23.4 nV/rtHz would read about
       110 nV/rtHz and fail the 40 nV/rtHz row.
     - high
     - The bench adds 2 x 4kT R1 (1 + R1/R2), and the term is checked once
       against the linear-resistor deck.
     - ``tests/test_noise_bench.py`` compares the added part with .noise of
       ``tests/cases/noise_linear_rfb.sp``, tightly enough to catch the
       R2 term dropped, a factor of 2 and the unweighted sum of the units.
   * - R28
     - The trnoise pair had dropped out of the restated budget. A 100 Hz
       bin needs a 10 ms record, about 100 to 135 minutes of one thread at
       the measured cost, all in one process.
     - high
     - In CI the trnoise pair reads a 1 ms record from 1 kHz, about
       12 minutes of one thread, on its own budget line. The records from
       100 Hz and from 10 Hz move to the crossing run.
     - ``pirto:bench:trnoise`` (pending), whose time goes in
       ``doc/budget.md`` once the bench exists. The longer records wait on
       ``pirto:run:crossing`` (pending).
   * - R29
     - Recounted at the measured costs, with the full-scale bench at about
       60 s a sample for six separate operating points, the transients
       alone came to 99 to 113 minutes of one thread. CI then took 62 to
       69 minutes on two cores before any extraction, over the 60 minute
       budget.
     - high
     - The budget is a table with one line per bench. The full-scale levels
       are taken in one DC sweep per phase, offset runs are 60 us long, and
       a run ends early once its figure is decided. The CI run must come in
       under 50 minutes on two cores and log the time of every bench.
     - The fullscale bench takes its levels in one transient per phase
       (F17, in place of the DC sweep, which fell back to gmin stepping at
       every level), the gain bench ends at 63.6 us once a latched loop has shown it, and
       the per-bench times on two cores are in ``doc/budget.md``. The CI run
       of the commit that held the full-scale levels in a transient took
       37 min 4 s on two cores, the sign-off 30 min 58 s of it
       (``doc/budget.md``).
   * - R30
     - With the swapped-demodulator fault, each static phase has positive
       feedback and sits at its unstable equilibrium. The incremental gain
       there is about -100, and its magnitude reads 40.00 dB, which passes
       a row in dB.
     - low
     - The fullscale bench prints the signed gain and refuses a negative
       one.
     - Fault ``swapped_demodulator``, which the chopped gain bench catches
       (-200 dB at every locked corner, the outputs latched at the rails). The static refusal does not catch it: with the
       demodulator swapped the DC solution sits at the unstable equilibrium
       with an incremental gain of about +100, not -100 (+99.9997 to
       +99.9999 on the transistor netlist at tt with the DC sweep, 100.002
       on the stand-in with the DC sweep and with the held-level transient
       of F17), because the input error there is still near zero.
       ``tests/test_fullscale_bench.py`` keeps the stand-in case with stage 1
       inverted as a listed miss, and still refuses a true negative gain
       (R2 returned to the same-side output).

Findings on electrically identical netlists
==========================================

R36 comes from a random draw of netlist faults on ``chopamp_ota`` (eight
faults, a whole ``signoff run --only spec`` each), in the review of the
chopped design. F18 to F21 came from the start-up, full-scale, offset and
gain benches run on three copies of the built netlists that change no
circuit (``tests/cases/identical/copies.py``; ``doc/operating_point.md``
gives every run).

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - ID
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - R36
     - A copy of ``chopamp_ota`` with drain and source of XMCPD (the
       p-cascode bias diode) exchanged, every static figure unchanged: the
       start-up at ss_cold was refused at a 200 ns step (voutp 2.076 V at
       3.114 us with VDD at 0.934 V), and full-scale sample 10 at ss_cold
       stopped in gmin stepping with an overflow of the xhigh_po body
       expression. One Cm1 unit removed and one sense unit shorted gave the
       same refusals at ss_cold and sf_cold.
     - high
     - Every bench that runs on an extraction is first shown to give the
       same figures on electrically identical copies of the netlist. The
       remedy is the bench's (F18 to F20), never a wider guard or a dropped
       sample.
     - ``tests/test_identical_copies.py`` in ``make unit`` (start-up at
       ss_cold on the XMCPD copy, both power-up phases within 1 % of the
       built netlist); the full-scale run with 30 samples on each of three
       copies outside CI, all within 0.00001 dB of the built netlist.
   * - F18
     - The divider powers up in a state that the supply ramp leaves open,
       and the netlist's form decided it. On the XMCPD copy the start-up
       read 9.826 us at sf_cold against 10.017 us, because the copy powered
       up in the other phase.
     - medium
     - The start-up bench holds HOLD high with PHASE set until 12 us, after
       the ramp and before the first CLK rise that the logic sees, and runs
       once from each phase; ``settle_us`` is the later. The post script
       refuses a run whose phase lines at the end of the ramp are not in
       the selected state.
     - The power-up cases in ``tests/test_chopped.py`` (wrong phase, a
       line 9 % and 11 % of VDD off its rail, a missing record, the later
       phase picked in both orders); row ``startup`` on the schematic.
   * - F19
     - At a 200 ns, 100 ns or 50 ns step, the start-up left the true path
       in two or three of 28 corner runs (the built netlist and its three
       copies at seven corners). In the first false point the inner nodes of the 16 R2 units
       next to each output sat at -1.5 kV and +1.5 kV in turn, where the
       xhigh_po body resistance is negative, and the step control accepted
       it, because its tolerance grows with the capacitor currents of the
       jump itself.
     - high
     - A 20 ns maximum step in the start-up bench, whose runs are 80 us
       and 66 us long. No run of the four netlists at the seven corners
       left the true path.
     - The start-up runs of ``doc/operating_point.md``;
       ``tests/test_identical_copies.py``.
   * - F20
     - The full-scale bench started its operating point without the clock
       path, whose held latches Newton could not solve from 0 V. Every
       sample fell back to dynamic gmin stepping in phase 1, which
       overflowed the xhigh_po body expression in sample 10 of the XMCPD
       copy and in samples 2 and 7 of the cascode copy (with itl1 of 1000).
     - high
     - The ss_cold start file holds the clock path in phase 1, and phase 2
       is reached in the same transient by switching PHASE, with a 60 us
       hold at 0 V. Phase 1 solves directly in every sample, and a sample
       takes 3 s to 6 s of one thread instead of about 16 s.
     - Row ``fullscale_gain`` on the schematic; the start-file test in
       ``tests/test_nodeset.py``; the full-scale runs on the three copies.
   * - F21
     - Two figures are not stable on identical netlists. The start-up at
       ss_cold reads 11.383 us on the split copy and 11.572 us on the
       built netlist, because the 1 us mean of the common-mode error peaks
       at the 20 mV band edge (19.90 mV and 20.01 mV). On the XMCPD copy the
       offset of sf_cold sample 3 moves by 0.12 uV and gain_lin by up to
       0.011 %, and gain sample 1 at sf_cold starts in the false state on
       the built netlist only.
     - low
     - None yet: each is far inside its row's limit, and the false start at
       sf_cold is the loss that start points of each corner are to mend.
     - ``pirto:case:identical_startup_ss_cold`` and
       ``pirto:case:identical_offset_gain`` (pending).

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
