Design review findings
======================

The detector plan went through a design review with nine findings, and a second review of the plan added three cases. This page keeps each of them with its failing case, its severity, the fix that the plan took and the test or run that covers it in this repository. Where that test does not exist yet, the entry says so and names the row of ``signoff/pending`` that keeps it open. The figures in the failing cases are those of the reviews' hand analysis and the plan's model sweeps. None of them was measured in this repository.

The second review's cases were found by reading the plan and the specification. Nothing was simulated for them here, because the blocks they concern (the enable and blanking logic, the bias generator and the threshold script) are not built yet. Each of them holds for the plan as written, and each rule is carried by a pending row until its part is built.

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
     - Not built yet. The wakeup bench at nine corners and both clock rates with the power-up presets is ``detector:spec:blanking``, and the sizing test is under ``crosstrip:comparator:sizing``.
   * - R2
     - At the paper's k = 0.5 the window is wide enough, yet the 10 mV tap sits 0.67 mV under the 10.67 mV step, so with a 1.3 mV sigma about a third of parts miss the step.
     - high
     - The threshold script checks each edge against 3 sigma, using the highest trip point (the tap plus 3 mV without a measurement), and prints the least safe k.
     - Not built yet: ``crosstrip:threshold:window``.
   * - R3
     - An end dummy whose gate and outer diffusion sit on VSS leaks about 60 nA from a folding node at ff and 85 °C, a 2.5 mV trip shift.
     - high
     - A dummy's diffusions sit on one net, or the dummy has its own diffusion with every terminal on the rail. No off device joins a high-impedance node to another net.
     - The pair, the quad and both cascode mirrors draw each dummy on its own diffusion with every terminal on the rail. ``tests/test_library.py`` extracts the built pair and both mirrors and checks that every dummy sits on the rail, and rejects a drawn pair whose dummy joins DA to VSS. The build stops on any such dummy. The trip bench at ff_1v32_85c on the extracted detector is not built yet: ``detector:spec:trip_en1`` and ``detector:spec:trip_en2``.
   * - R4
     - The upset row ran at nine corners with 512 transients a corner, and searches that cannot change EN reported the top of the range as a figure.
     - high
     - The row runs at tt in one ngspice session, searches only the state and polarity that can change EN, tries both bracket ends first and reports a node that does not upset at 10 pC as above 10 pC.
     - Not built yet: ``crosstrip:upset:bench``.
   * - R5
     - A centroid check that groups by gate net compares nothing in a mirror drawn AABB and passes a quad drawn M1 M3 M3 M4 M4 M2 M2 M1.
     - medium
     - The check identifies each device by its gate, drain and source nets, takes the groups from the generator and fails a group that resolves to the wrong number of devices.
     - ``tests/test_centroid.py`` fails the pair redrawn AABB, the quad reordered as in the case, a group with a device deleted, the NMOS cascode mirror with its diode and output fingers moved to AABB (its MA1 and MB1 six long-gate pitches apart), the PMOS folding sources redrawn AABB, and the cascodes of both mirrors redrawn AABB. The aabb_pair fault is caught in ``signoff run``.
   * - R6
     - Halving M4 moves the trip to about 39 mV, out of a ±20 mV fine sweep, so the fault run is void.
     - medium
     - The trip bench sweeps 0.3 V to 0.9 V in 1 mV steps and then resolves each crossing in 0.05 mV steps.
     - Not built yet: ``crosstrip:comparator:sizing:m4_half_width``.
   * - R7
     - With 8 uA a comparator at typical, the detector draws about 24 uA at ff_1v32_85c against the 20 uA stretch row.
     - medium
     - Tails of 1.0 uA and folding sources of 2.0 uA, so a comparator draws about 6 uA at typical.
     - Not built yet: ``detector:spec:supply_en1``, ``detector:spec:supply_en2`` and ``crosstrip:comparator:sizing``.
   * - R8
     - Each folding node takes two input drains, so the cascode branch carries I_F − I_T, and only 6 % of the old folding current with one pair fully steered.
     - low
     - I_F = 2·I_T, and the sizing script computes the branch current from both drains.
     - Not built yet: ``crosstrip:comparator:sizing``.
   * - R9
     - A delay step to a fixed VREF + 20 mV gives 12 mV or 7 mV of overdrive at corners whose trip is 8 mV or 13 mV.
     - low
     - The delay deck first finds the trip at the same corner and sample and steps 10 mV past it.
     - Not built yet: ``detector:spec:delay_en1`` and ``detector:spec:delay_en2``.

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
     - Not built yet: ``crosstrip:logic:verilog:blank_phase`` and ``detector:spec:blanking``, whose bench must sweep the PD-to-CK phase over a full period.
   * - Slow supply ramp
     - With VDD ramping in 1 ms, a constant-gm reference passes half current near 0.7 V, so BIAS_OK rises and BLANK falls at most 2.67 us later, about 300 us before VDD reaches 1.08 V. The folded cascode lacks headroom there and EN1 and EN2 can be wrong while the compensation is armed.
     - high
     - BIAS_OK must also stay low until VDD can run the comparators, through a supply-level or replica-headroom detector that releases below 1.08 V at every corner.
     - Not built yet: ``crosstrip:bias:generator:supply_ramp``, with a 1 ms ramp in the power-up run of the wakeup bench.
   * - Delay at the real overdrive
     - At the least safe k of 0.79 the step at VFB is 16.9 mV, so a comparator tripping at 13 mV gets only 3.9 mV of overdrive. Delay rises roughly as 1/overdrive, so the 300 ns figure at 10 mV becomes about 770 ns, and the delay bound, equation (13) of *Single-event hardening design method for DC-DC converters using load transient detection* (Section 2.4, comparator delay), can pass a converter whose VC moves by Vt before EN rises.
     - high
     - The delay bound must use the delay at ΔV_FB_LOAD minus the highest trip point including 3 sigma, taken from a simulation of delay against overdrive, and k is safe only if that bound holds too.
     - Not built yet: ``crosstrip:threshold:delay_bound:overdrive``.
