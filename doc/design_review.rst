Design review findings
======================

The detector plan went through a design review with nine findings, and a second review of the plan added three cases. This page keeps each of them with its failing case, its severity, the fix that the plan took and the test or run that covers it in this repository. Where that test does not exist yet, the entry says so and names the row of ``signoff/pending`` that keeps it open. The figures in the failing cases are those of the reviews' hand analysis and the plan's model sweeps. None of them was measured in this repository.

The review of the changed plan added five findings, T1 to T5, and the review of the library, logic and detector layout plan four more, U1 to U4, each listed in a table of its own. The comparator's schematic and its sizing script now exist, so the entries that concern them name the tests and runs of this repository, with figures from ``make check`` at the commit that added the comparator schematic. The comparator is now drawn whole and its rows are measured on its extracted netlist; R3, R5, R6, R7 and R9 name the figures of the ``signoff run`` in ``make check`` at the commit that drew it.

The second review's cases were found by reading the plan and the specification. Each of them holds for the plan as written. Where its part is built, the entry names the runs that cover it, and otherwise a pending row carries the rule until the part is built.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At ss_1v08_m40c the folding-source and mirror gate lines slew at 0.71 uA, so EN1 is valid only 1.3 us to 1.8 us after PD release while BLANK fell on the third CK edge at 1.338 us. With PD held low through power-up the counter starts in any state.
     - high
     - BLANK = PD or not BIAS_OK or count < 4, with BIAS_OK at half the reference current and the counter cleared while PD is high or BIAS_OK is low. The sizing script predicts the wake-up chain. The second review moved the release to count 7 (BLANK phase, below).
     - The logic releases BLANK at count 7 with BIAS_OK and the clear as the plan has them (``logic/detector_logic.v`` and the transistor logic). The wakeup bench puts CK's first edge 2 ns after BIAS_OK at 1.5 MHz and 3 MHz at nine corners, and ``blanking`` is met on the schematic, least 752 ns at ss_1v32_85c (``signoff sim`` runs at the commit that added the logic). The power-up run with the counter preset to each count is not built; the row stays on ``signoff/pending`` (``detector:spec:blanking``) until the detector is drawn. The sizing script predicts each bias line's slewing C·ΔV/I and time constant C/gm at ss_1v08_m40c, and ``tests/test_sizing.py`` holds the VB line's slewing against a PD-release transient there (T1).
   * - R2
     - At the paper's k = 0.5 the window is wide enough, yet the 10 mV tap sits 0.67 mV under the 10.67 mV step, so with a 1.3 mV sigma about a third of parts miss the step.
     - high
     - The threshold script checks each edge against 3 sigma, using the highest trip point (the tap plus 3 mV without a measurement), and prints the least safe k.
     - ``crosstrip/threshold.py`` flags the window and each edge under 3 sigma of the measured offset, with the highest trip point taken from the signoff run, and prints the least safe k. ``tests/test_threshold.py`` flags k = 0.5 at the top edge, puts the window and each edge just either side of 3 sigma, checks the least k and the k below it, and holds the window at k = 0.6 against a hand calculation, where a swapped divider (k = 0.4) puts the tap outside the window. On the papers' example and the signoff run of the clean-clone CI run at commit 99861f9, the window alone holds from k = 0.62 (README, Threshold and delay script).
   * - R3
     - An end dummy whose gate and outer diffusion sit on VSS leaks about 60 nA from a folding node at ff and 85 °C, a 2.5 mV trip shift.
     - high
     - A dummy's diffusions sit on one net, or the dummy has its own diffusion with every terminal on the rail. No off device joins a high-impedance node to another net.
     - The pair, the quad and both cascode mirrors draw each dummy on its own diffusion with every terminal on the rail. ``tests/test_library.py`` extracts the built pair and both mirrors and checks that every dummy sits on the rail, and rejects a drawn pair whose dummy joins DA to VSS. The build stops on any such dummy. The comparator is drawn whole with every dummy on its rail, and ``tests/test_comparator_layout.py`` extracts it and checks that every gate on FA, FB or OB belongs to a device that is on while the comparator is enabled. The trip bench on the extracted comparator at ff_1v32_85c gives 9.973 mV (EN1) and 9.974 mV (EN2), against 9.977 mV and 9.980 mV on the schematic. The trip bench on the extracted detector waits for the detector's layout (``crosstrip:detector:layout``).
   * - R4
     - The upset row ran at nine corners with 512 transients a corner, and searches that cannot change EN reported the top of the range as a figure.
     - high
     - The row runs at tt in one ngspice session, searches only the state and polarity that can change EN, tries both bracket ends first and reports a node that does not upset at 10 pC as above 10 pC.
     - Not built yet: ``crosstrip:upset:bench``.
   * - R5
     - A centroid check that groups by gate net compares nothing in a mirror drawn AABB and passes a quad drawn M1 M3 M3 M4 M4 M2 M2 M1.
     - medium
     - The check identifies each device by its gate, drain and source nets, takes the groups from the generator and fails a group that resolves to the wrong number of devices.
     - ``tests/test_centroid.py`` fails the pair redrawn AABB, the quad reordered as in the case, a group with a device deleted, the NMOS cascode mirror with its diode and output fingers moved to AABB (its MA1 and MB1 six long-gate pitches apart), the PMOS folding sources redrawn AABB, and the cascodes of both mirrors redrawn AABB. The aabb_pair fault is caught in ``signoff run``. ``make centroid`` also runs on the comparator drawn whole, where the netlist names eleven groups by instance path and every one of them coincides.
   * - R6
     - Halving M4 moves the trip to about 39 mV, out of a ±20 mV fine sweep, so the fault run is void.
     - medium
     - The trip bench sweeps 0.3 V to 0.9 V in 1 mV steps and then resolves each crossing in 0.05 mV steps.
     - The trip bench (``benches/trip.sp``) sweeps 0.3 V to 0.9 V in 1 mV steps and then 0.05 mV steps within 1 mV of each crossing. The m4_half_width_en1 and m4_half_width_en2 faults rebuild the comparator's layout and schematic from the patched sizes (``make comparator``), the quad drawing M4's fingers 5 um wide, and are caught on the extracted comparator with trip points of 45.4 mV to 60.3 mV (EN1) and 42.7 mV to 56.4 mV (EN2), the schematic's figures to 0.1 mV, above the review's 30 mV to 45 mV, because the kit gives a 5 um finger about 22 % less current a micron than a 10 um finger at the inputs' bias.
   * - R7
     - With 8 uA a comparator at typical, the detector draws about 24 uA at ff_1v32_85c against the 20 uA stretch row.
     - medium
     - Tails of 1.0 uA and folding sources of 2.0 uA, so a comparator draws about 6 uA at typical.
     - The sizing script predicts each comparator's supply at nine corners, 6.75 uA at typical and 9.03 uA at ff_1v32_85c, and about 21.0 uA for the detector there. ``tests/test_sizing.py`` holds the prediction against the supply bench's set-up at typical (6.66 uA) and ff_1v32_85c (9.78 uA) within 15 %. The rows ``supply_en1`` and ``supply_en2`` are met on the extracted comparator (9.78 uA at ff_1v32_85c, as on the schematic), and the 8 uA target is missed there (``crosstrip:miss:comparator_supply``).
   * - R8
     - Each folding node takes two input drains, so the cascode branch carries I_F − I_T, and only 6 % of the old folding current with one pair fully steered.
     - low
     - I_F = 2·I_T, and the sizing script computes the branch current from both drains.
     - The sizing script computes both branch currents from both drains of each folding node. ``tests/test_sizing.py`` holds them within 10 % of an operating point at typical at VFB = VREF + 10 mV (1.060 uA predicted, 1.022 uA in ngspice, on each branch), 0.3 V (0.495 and 0.494 uA) and 0.9 V (1.494 and 1.446 uA, 0.562 and 0.568 uA).
   * - R9
     - A delay step to a fixed VREF + 20 mV gives 12 mV or 7 mV of overdrive at corners whose trip is 8 mV or 13 mV.
     - low
     - The delay deck first finds the trip at the same corner and sample and steps 10 mV past it.
     - ``benches/delay.sp`` runs the trip bench's sweeps, then steps VFB from VREF to each trip point ± 10 mV. ``tests/test_delay.py`` takes two mismatch samples at typical whose EN1 trip lies more than 1 mV from 10 mV (seed 20 at 11.40 mV, seed 3 at 8.42 mV) and runs each again stepped to VREF + 20 mV. In its printed output (``pytest -s tests/test_delay.py``) at the commit that added the delay bench, that run is slower for the high trip (258.7 against 241.1 ns) and faster for the low one (197.3 against 212.6 ns), about 7 % each way, less than the review's 17 % and 40 % because the delay falls more slowly than 1/overdrive. ``delay_en1`` and ``delay_en2`` are met on the extracted comparator at every corner, at most 500.9 ns and 509.1 ns at ss_1v32_m40c, about twice the schematic's figures; the R9 comparison itself was run on the schematic only.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Rule for the part
     - Test or run
   * - BLANK phase
     - CK at 3 MHz and BIAS_OK at about 0.35 us. A CK edge just after BIAS_OK makes the fourth counted edge arrive near 1.36 us, about 0.14 us before the comparators are valid at 1.5 us. The wakeup bench's fixed phase puts the first counted edge at 0.672 us and hides it.
     - high
     - BLANK must fall after the comparators are valid for every CK phase at both clock rates. Releasing at count 7 gives at least 2.0 us after BIAS_OK at 3 MHz.
     - The Icarus testbench (``make logic``) sweeps the PD-to-CK phase over a whole period in 16 steps at 1.5 MHz and 3 MHz and stops unless BLANK falls six to seven periods after BIAS_OK (6.002 to 6.940 periods in its output). The wakeup bench puts the first CK edge 2 ns after BIAS_OK, the earliest BLANK, and ``blanking`` is met on the schematic at nine corners, least 752 ns (``signoff sim`` at the commit that added the logic). ``tests/test_logic.py`` plants a release at count 4 in a copy of the model and the testbench must stop on it.
   * - Slow supply ramp
     - With VDD ramping in 1 ms, a constant-gm reference passes half current near 0.7 V, so BIAS_OK rises and BLANK falls at most 2.67 us later, about 300 us before VDD reaches 1.08 V. The folded cascode lacks headroom there and EN1 and EN2 can be wrong while the compensation is armed.
     - high
     - BIAS_OK must also stay low until VDD can run the comparators, through a supply-level or replica-headroom detector that releases below 1.08 V at every corner.
     - BIAS_OK waits for a supply-level detector, a replica of the comparator's folding node compared with VREF (README, BIAS_OK and the supply ramp). ``benches/ramp.sp`` finds the lowest VDD at which both trip points stay within 7 mV to 13 mV with no wrong decision over the trip bench's sweep, and BIAS_OK's rising and falling release levels from DC sweeps of VDD up and down, at nine corners. The own row ``ramp_margin`` is met on the schematic at every corner, least 22.5 mV at ff_1v08_85c and ff_1v32_85c (rising at 1.0475 V, falling at 1.0125 V, lowest working VDD 0.99 V). On the 1 ms ramp at typical (``benches/powerup.sp``, own row ``ramp_edges``) BIAS_OK rises once, at 0.941 V. Both figures come from ``signoff sim`` runs on the schematic at the commit that added BIAS_OK, and both rows stay on ``signoff/pending`` until the detector is drawn. BLANK itself waits for the logic (``detector:spec:blanking``).
   * - Delay at the real overdrive
     - At the least safe k of 0.79 the step at VFB is 16.9 mV, so a comparator tripping at 13 mV gets only 3.9 mV of overdrive. Delay rises roughly as 1/overdrive, so the 300 ns figure at 10 mV becomes about 770 ns, and the delay bound, equation (13) of *Single-event hardening design method for DC-DC converters using load transient detection* (Section 2.4, comparator delay), can pass a converter whose VC moves by Vt before EN rises.
     - high
     - The delay bound must use the delay at ΔV_FB_LOAD minus the highest trip point including 3 sigma, taken from a simulation of delay against overdrive, and k is safe only if that bound holds too.
     - The script reads the delay at V_OD = ΔV_FB_LOAD − (V_trip,max + 3σ) from the slowest corner of the delay bench's curve and calls a k without overdrive unsafe. ``tests/test_threshold.py`` flags k = 0.79 on the plan's band, and holds the interpolated delay within 5 % of delay bench runs at 1.5, 3 and 7 mV on the extracted comparator at ss_1v32_m40c, where it lies 0.13 % to 0.48 % over them. On the papers' example with its chosen compensation values the least safe k is 0.90 (README, Threshold and delay script).

Findings of the review of the changed plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - Loads sized at the inputs' inversion level need about 4.65/18.6 um each and put about 1.8 pF on the folding-source gate line. Pulled from VDD by 0.71 uA at ss_1v08_m40c it reaches 90 % of its final current after 1.56 us, so EN is valid 2 us to 3 us after PD release.
     - high
     - The loads run in strong inversion. The sizing script holds C·ΔV/I and C/gm of every bias line within 1.0 us at the slow reference current and sizes a fast start where it cannot. The schematic benches feed IB from a PTAT voltage over the planned rppd resistor.
     - The sizing script prints every line at ss_1v08_m40c (0.724 uA). The largest are the VB line, 0.779 pF slewed in 0.74 us with C/gm 0.15 us, and the mirror gate, 1.03 pF in 0.65 us with 0.14 us, so no fast start is sized. ``tests/test_sizing.py`` releases PD in a transient there: the VB line moves 90 % of its swing in 0.46 us and 95 % in 0.57 us. The benches' reference current is 0.724 uA at ss_1v08_m40c, 1.015 uA at typical and 1.331 uA at ff_1v32_85c. The wakeup bench (``benches/wakeup.sp``) runs on the detector's schematic with its own bias generator: en1_us and en2_us are at most 1.14 us, at ss_1v08_85c, in ``signoff sim`` runs at the commit that gave the bias generator its 4/2 um PMOS mirror, so the rows are met on the schematic and no fast start is needed. The generator's sizing script predicts NG and NP landing within a tenth of their swing 0.175 us and 0.143 us after release at ss_1v08_m40c, which ``tests/test_bias.py`` holds against a transient (0.175 us and 0.162 us).
   * - T2
     - A replica of the input stack with I_F = 2·I_T has its folding node at VDD and its source in triode at every VDD, so BIAS_OK never rises, and with the ratio reversed it releases near 0.7 V. The limit is the output path, the mirror diode's VGS with the PMOS cascode and folding-source saturation voltages.
     - high
     - The replica is the output path on the cell's own bias lines, and VDD is swept up and down at nine corners.
     - The comparators' headroom runs out first at ff, 85 °C, where the input pair's drains sit about 130 mV over its common source at 1.08 V, so the replica copies the path that sets the folding node: the comparator's MLC and MDC at their sizes on IBA, and one finger of its PMOS cascode on a copy of the reference, compared with VREF. The ramp bench sweeps VDD up and down at nine corners, and both levels lie between the lowest working VDD and 1.08 V at every corner on the schematic (``ramp_margin``, least 22.5 mV). The sizing script predicts both levels at the nine corners, from 3 mV over to 29 mV under the sweeps, and ``tests/test_ramp.py`` holds them at typical within 15 mV and against a slow ramp transient within 10 mV. The hysteresis is 13 mV to 35 mV, under some tens of mV at the −40 °C corners: ``crosstrip:miss:bias_ok_hysteresis``.
   * - T3
     - At the paper's least safe k the overdrive V_OD = 21.34·k − (13 + 3.9) mV is −0.04 mV at k = 0.79, not 3.9 mV, and below 2 mV for every k under 0.886, under the bench's lowest point.
     - medium
     - V_OD is ΔV_FB_LOAD − (V_trip,max + 3σ), the delay bench adds 0.5 mV and 1 mV, and any V_OD below the lowest measured point is unsafe.
     - The delay bench prints the delay at 0.5, 1, 2, 4, 10 and 20 mV of overdrive at every corner (the README's comparator results). The threshold script reads that curve and treats a V_OD under 0.5 mV as unsafe, and ``tests/test_threshold.py`` checks k = 0.80 (V_OD 0.172 mV, unsafe) and k = 0.85 (1.239 mV, the delay interpolated between 1 and 2 mV) against a hand calculation, and a V_OD exactly at and just under 0.5 mV. The sizing script predicts the delay at 10 mV of overdrive at ss_1v08_m40c, 210 ns, which ``tests/test_sizing.py`` holds against the delay bench (244 ns). Its model is not for small overdrives: ``sizing.delay`` called with 0.5 mV of overdrive at ss_1v08_m40c gives 2.79 us against 0.80 us from the delay bench in the ``signoff run`` of ``make check``, both at the commit that added the delay bench. The model charges the nodes' recovery with half of gm times the overdrive; a likely reason for the gap, not tested on its own, is that the imbalance just after the step is gm times the overdrive plus the 10 mV the comparator rested on the other side, and it decays only towards gm times the overdrive.
   * - T4
     - The detector has one VDD and IB comes from the bias generator's supply, so en1_ua and en2_ua cannot be taken on the detector.
     - medium
     - The per-comparator supply and power-down rows are taken on the comparator cell, each on its own supply source with IB drawn from that source.
     - ``benches/supply.sp`` and ``benches/standby.sp`` give each comparator its own supply source and draw its reference current from it. ``tests/test_sizing.py`` holds the sizing script's supply prediction against that set-up at typical and ff_1v32_85c. The same benches now print detector_ua and detector_na from a detector on its own supply (24.40 uA and 23.61 nA at ff_1v32_85c on the schematic, ``signoff sim`` at the commit that gave the bias generator its 4/2 um PMOS mirror). The sum of the comparators' and the generator's figures is not held against detector_ua yet: the comparator benches feed IB at the bench's PTAT current (1.331 uA at ff_1v32_85c), not the generator's (1.444 uA).
   * - T5
     - A counter that wraps from 7 to 0, or decodes count < 7 wrongly at one count, passes a logic bench that tries only EN1, EN2 and CK and a wakeup bench that sees the first BLANK fall.
     - medium
     - The logic bench drives PD, BIAS_OK and at least 12 CK edges at both rates into the transistor-level logic and compares every output after every edge with the Verilog model, with saturation at 7 and a clear while CK is high. The power-up run presets every count.
     - The logic bench (``benches/logic.sp``) drives the transistor logic and the Verilog model through d_cosim with PD, BIAS_OK and 12 CK edges at each rate, saturation at 7 and a clear while CK is high, and compares every output 10 ns before each input change, 119 times: 0 errors at nine corners on the schematic (``signoff sim`` at the commit that added the logic). The fault ``logic_ck_dropped`` plants a missing CK in the ENB gate. ``tests/test_logic.py`` stops the Icarus testbench on a counter that wraps and on a release at count 4. The power-up presets are not built, and the logic is not drawn (``crosstrip:logic:cells``).

Findings of the review of the library, logic and detector layout plan
--------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - At ff_1v32_85c a 0.13 um device leaks 1.9 nA/um (NMOS) and 4.3 nA/um (PMOS). Three static flip-flops with asynchronous clear at kit-like sizes take about 64 nA held in clear, against the plan's 20 nA for the logic, and the drawn detector would reach roughly 110 nA to 150 nA against the 100 nA stretch row.
     - high
     - The counter and its next-state gates sit behind a long-L PMOS header that PD opens. Only the gates that hold EN1 and EN2 low and BLANK high stay powered, at minimum widths with PMOS at L of 0.3 um or more. The logic's power-down current is the own row logic_standby, at most 20 nA at every corner.
     - Built. The counter and its next-state gates hang from VDDC behind the 4/1 um PMOS header MHD, and the powered gates have 0.6/0.5 um PMOS (README, Power-down of the logic). The standby bench prints logic_na from the logic alone on its own supply, for the own row ``logic_standby`` (at most 20 nA): at most 5.82 nA at ff_1v32_85c, where it was 74.1 nA, and detector_na at most 33.4 nA against the 100 nA stretch row, in the ``signoff run`` at the commit that added the header, on the schematic, because the same bench holds the detector, which is not drawn yet (``detector:spec:logic_standby`` stays on ``signoff/pending`` until it is). The own row ``vddc_recovery`` holds VDDC's recovery from 0 V on the drawn logic under the earliest rise of BIAS_OK, which holds the counter's clear.
   * - U2
     - Moving trip, delay and wake-up onto an extracted detector of two to three times the nodes of one comparator, with the faults rebuilding the whole detector, can pass 60 minutes of CI on two cores.
     - medium
     - Each layout issue measures CI on two cores and gives each step's time. Work that gives the same figure faster comes first (solver options, one ngspice session a corner, searches that narrow around the crossing after a coarse pass), and the decision-range sweep keeps its full range at every corner.
     - The spec step of ``signoff run`` in a clean-clone run of ``.ci/run`` on two CPUs took 1776 s at the commit that added the logic and 1132 s at the commit that added the row logic_standby, with every corner, sample and overdrive kept and the decision-range sweep's full range (README, Bench run time). The review's aim of 857 s (60 % of 1428 s) is not met, and stands on signoff/pending as the listed miss crosstrip:miss:spec_step_time with the study of tolerances and operating points behind it. With the drawn logic, its header and the flip-flop and VDDC benches the spec step took 1402 s (the clean-clone run at eef2b2e). The logic is extracted with parasitics "c", because with "rc" its bench ran three times as long and its fault's nine runs would have taken CI past 60 minutes (``crosstrip:miss:logic_rc_extraction``). With BLANK's flag, the threshold script and the gate driver's configuration, the check step of the clean-clone run at 177bbb2 took 2995 s and the detector's spec step 1546 s. The detector is drawn, but the trip, delay and wake-up benches still run on the extracted comparator and the detector's schematic: scratch runs on the extracted detector took four to five times as long a run, about 45 minutes more on two cores if moved as they stand (README, Bench run time), so the move waits for faster benches (``crosstrip:detector:layout``).
   * - U3
     - Clock-to-output runs through four or five stages, so a tolerance that passes a correct flip-flop against one stage's R·C also passes a 2x error or a swapped edge.
     - medium
     - Each timing figure is held against the sum of ln 2·R·C over every stage of its path, or against a second simulation of the schematic flip-flop at the same corner, within 1.5x, and a test feeds the comparison a doubled figure and must see it fail.
     - ``benches/flipflop.sp`` prints ff_clk_q_ns, ff_clear_q_ns and ff_ck_high_min_ns on the extracted logic at ss_1v08_m40c and ff_1v32_85c, for the own row ``ff_ck_high`` (at most 100 ns). The bare schematic is 8 to 14 times faster than the drawn logic, whose wiring sets the delays, so ``make fftiming`` holds each kind at ss_1v08_m40c within 1.5x against a second simulation of the schematic with each net's extracted capacitance lumped on it (README, Flip-flop timing). ``tests/test_fftiming.py`` feeds the comparison a doubled figure of each kind on either side and must see it fail.
   * - U4
     - The supply and standby benches feed each comparator from a bench source of 0.724 uA to 1.331 uA, while the generator gives 0.700 uA to 1.444 uA on its schematic, so at ff_1v32_85c the shipped comparator takes about 10.6 uA against its signed-off 9.78 uA.
     - low
     - Once the generator is drawn, the per-comparator benches take each IB from the drawn generator on its own supply, with an ammeter in the IB line whose current counts in the comparator's figure.
     - ``benches/supply.sp`` and ``benches/standby.sp`` feed each comparator's IB from the drawn bias generator on a supply of its own, through the ammeters ``Vma`` and ``Vmb``, whose currents count in en1 and en2. At ff_1v32_85c en1_ua is 10.65 uA against 9.78 uA with the bench source (``signoff sim supply`` at the commit that drew R in one segment). The rows ``supply_en1``, ``supply_en2``, ``standby_en1`` and ``standby_en2`` stay on ``signoff/pending`` because the same benches hold the detector, which is not drawn yet.
