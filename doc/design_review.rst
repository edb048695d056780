Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
were given only the requirements and the plan. They worked concrete cases by hand
from the kit's model parameters and ran no simulation. Each case below failed the
plan as it then stood. The table gives the fix that was made and the row or run
that shows it. Rows are those of ``signoff/niprail.toml`` and the locked limits.
The failing cases are the reviewers' hand figures. Figures in the Fix column
come from schematic-level runs: the supervisor's from its unit bench sweep in
``doc/notes/supervisor_control.md``, the others from the sign-off run in the
README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Load step 0.1 to 5 mA at ss and 125 C with a 200 um pass device and a
       10 uA tail. At 0.11 mA the pass is in moderate inversion, the gate must
       slew faster than the tail allows, and the undershoot reaches 130 to 160 mV.
       The light-load second pole also drops below 1 MHz.
     - Binding
     - Pass device widened to 1000 um at L = 0.5 um (near weak inversion at
       light load), tail raised to 16 uA, Cc set to 41.8 pF (23 MIM units) from a
       sweep on the loop bench.
     - Locked rows ``undershoot``, ``phase_margin`` and ``gain_margin``, every
       corner
   * - R2
     - Loop at no load with only the 10 uA divider current at ff and 125 C. The
       second pole sits near 110 to 150 kHz and the phase margin is 12 to 20 deg.
     - Own row
     - A 15 uA bleed sink in the divider leaf keeps the pass at 25 uA or more.
       The bleed is off while the regulator is held off.
     - Own row ``phase_margin_no_load`` (at least 30 deg at ``iload = 0``), every
       corner
   * - R3
     - Load release 5 to 0.1 mA in 10 us at ss and 125 C. The tracking error
       lifts VOUT to about 1.99 V, above the 1.95 V rating of the core.
     - Function
     - A release clamp in the pass leaf: a 1/40 replica of the pass device
       against a small sink turns on an NMOS from VOUT to VSS only while the pass
       carries less than about 10 uA. It draws no current in regulation.
     - Own rows ``load_step_peak`` and ``regulator_peak``, every corner
   * - R4
     - EN tied to VCC, VCC ramped to 5.5 V in 100 us at ff and 125 C. With no
       pull-up ever on, the pass is fully on while VCC rises and VOUT overshoots
       to about 2.0 V.
     - Function
     - A supervisor leaf holds the gate pull-up and the VOUT discharge until VCC
       passes 3 VREF (3.6 V at every corner), with 0.18 to 0.33 V of hysteresis,
       so every start is the Miller soft start from a full gate.
     - Start-up bench cases with EN tied at 0.1 mA and at no load, own row
       ``startup_peak``, every corner
   * - R5
     - EN tied to VCC with IREF arriving 50 us after the ramp. With no tail
       current the pass acts as a diode and VOUT follows VCC to 3.2 to 4.6 V.
     - Function
     - The supervisor also requires the bias: a copy of the IREF diode pulls
       against a small pull-up, and the regulator stays held off until it sinks
       current. The hold is on while the logic is unpowered. A 2 pF deglitch
       keeps the detector from releasing while the mirror gates charge.
     - Start-up bench cases with IREF late and IREF absent, own rows
       ``startup_peak`` and ``startup_no_bias``
   * - R6
     - Every bench. A 10 Mohm resistor to VCC as the IREF source adds 0.35 to
       0.49 uA, so the tail runs 35 to 49 % high, and an ideal current source
       has no compliance limit.
     - Bench
     - IREF comes from a cascoded pfet_g5v0d10v5 mirror on VCC. The core load is
       drawn through an nfet_g5v0d10v5 mirror, so it collapses near 0 V.
     - Own row ``reference_current`` (IREF pin current within 3 %), every corner
   * - R7
     - R3, R4 and R5 pass every locked row, since none measures a peak. On
       disable, the gate pull-up pushes charge through Cc into VOUT.
     - Verification
     - Peak rows at 1.95 V. EN_H is derived from EN_B, so the discharge turns
       on no later than the gate pull-up.
     - Own rows ``regulator_peak``, ``startup_peak`` and ``load_step_peak``
   * - R8
     - Output window under mismatch with res_high_po_0p35 units: the divider
       ratio alone costs 13 mV at 3 sigma.
     - Margin
     - res_high_po_1p41 units, 28.5 um long.
     - Locked rows ``output_low_mismatch`` and ``output_high_mismatch``
   * - R9
     - Both taps loaded with 1 pF and selected put a feedback-path pole near
       2.3 MHz that costs about 10 deg at 0.1 mA.
     - Margin
     - The tap load is the next stage, budgeted at 0.5 pF each. The loop bench
       runs with both taps loaded and selected.
     - Locked rows ``phase_margin`` and ``gain_margin``
   * - R10
     - ss and -55 C with the pair's gates at 1.2 V. Threshold and body effect
       leave 0.15 to 0.17 V across the tail and anything in series with it.
     - Margin
     - No switch in series with the tail (the enable shunts the mirror gate), and
       the tail is biased near weak inversion.
     - Own row ``tail_headroom``, every corner
   * - R11
     - The worst cases of R2 and R4 need passive corners crossed with
       transistor corners, which no locked corner has.
     - Verification
     - Each block's shortest bench runs once at the crossings before the corners
       count as closed.
     - Crossing run, not built yet (listed in ``signoff/pending``)
   * - S1
     - Wire resistance. A 100 um strap, 4 um wide in metal 1, between the
       divider's sense point and the VOUT pin adds about 15 mV at 4.9 mA and
       breaks the 20 mV regulation row, while a capacitance-only extraction of
       the leaves does not show it.
     - Binding
     - The divider senses VOUT at the pin, so the output strap is inside the
       loop. The schematic view carries the VCC and VOUT straps as kit metal
       resistors. The extracted rows are to run on the assembled regulator with
       its strap resistance.
     - Locked row ``line_load_regulation``; the extracted part waits for the
       layout (listed in ``signoff/pending``)
