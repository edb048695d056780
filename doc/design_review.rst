Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
were given only the requirements and the plan. They worked concrete cases by hand
from the kit's model parameters and ran no simulation. Each case below failed the
plan as it then stood. The table gives the fix that was made and the row or run
that shows it. Rows are those of ``signoff/niprail.toml`` and the locked limits.
The failing cases of R1 to R11 and S1 are the reviewers' hand figures. The
second review (L1 to L5, S2 and S3) read the layout plan against the sign-off
command and simulated the first cut under supply steps; the repairs (F1 to F4)
came from a review of the first cut. The third review (D1 to D11, S4, S5 and
B1 to B5) read the drawn regulator and ran it from a fresh clone, and tried the
plans for supply robustness and for the brown-out comparators and protection by
hand. A fourth review (E1) ran the extracted regulator. Figures in the Fix
column come from the run that the row names, the supervisor's from its
schematic unit bench sweep in ``doc/notes/supervisor_control.md``, and the
others from the sign-off run in the README, on the extracted layout.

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
       The bleed is off while the regulator is held off. It is 13 uA since the
       brown-out comparators were added, so the pass carries 23 uA or more.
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
     - Crossing run, ``make crossings``, recorded in ``doc/notes/crossings.md``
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
     - Locked row ``line_load_regulation``, run on the extracted
       ``niprail_open``, whose straps are drawn as ``res_generic_m4``
   * - L1
     - Layout scripts that end with ``save`` write only the top cell, so the
       generated devices are missing when the layout is read again.
     - Sign-off
     - Every leaf script ends with ``writeall force``. The assembly and the
       delivered cell write only the cells they create, since writing a leaf's
       devices again from their session rounds them (see the design failures).
       ``layout/check.tcl`` fails the build when a used cell has no .mag.
     - ``make layout`` in CI, and DRC and LVS of ``niprail_layout``
   * - L2
     - ``niprail_open`` instantiated the wire-load estimates, and the straps
       lived in their file, so extraction stopped on a missing subcircuit or on
       ideal elements.
     - Sign-off
     - The straps are in the SPICE level and the wire-load file is gone.
       ``niprail_open`` carries its extracted capacitance.
     - LVS of ``niprail_open`` and ``niprail``, and every row on the extraction
   * - L3
     - Probes through a leaf instance (``xamp.tail``, ``xpass.clamp``) are not
       renamed in the flat extraction, so the benches would void their runs.
     - Sign-off
     - TAIL and CLAMP are leaf ports and nets of ``niprail_open``, labelled in
       its top cell with every other probed net, and probed as
       ``v(xdut.xcore.tail)``.
     - Every row on the extraction, and the planted layout fault
       ``divider_tap``, which fails ``output_high`` through those probes
   * - L4
     - Four first-cut sizes could not be drawn: a 32 um MIM side, 23 Miller
       units as a shared-plate array, the pair at nf = 7 a side, and the bias
       units spread over three leaves.
     - LVS, matching
     - The deglitch capacitor is two 22.6 um units, the Miller capacitor 23
       separate units in a 5 x 5 grid with two shorted dummies, the pair
       nf = 8 a side in common centroid, and the tail, bleed, IREF diode and
       detector are the leaf ``niprail_units``, drawn as one interleaved row.
     - LVS, and the mismatch rows on the extraction
   * - L5
     - With ``niprail_open`` as the only cell, a command bench cannot name the
       leaves, and the delivered cell's FB to FBG wire is never checked.
     - Model row, product
     - The leaves stay listed as schematic-only cells. The delivered ``niprail``
       is drawn as ``niprail_open`` and one metal-2 bridge, and is checked in
       ``signoff/niprail_layout.toml``.
     - DRC, LVS and row ``settled_error`` of ``niprail_layout``
   * - S2
     - A 1 V/us step of VCC at ff and 125 C: the deglitch capacitor's 2 uA
       outran the 1 uA bias detector and VOUT was discharged for 10 to 14 us.
     - Function
     - The detector is four bias units (4 uA of sink, no more static current).
       The deglitch capacitor still holds NOBIAS high at power-up.
     - Own row ``line_step_enabled``, every corner
   * - S3
     - Supply steps move VOUT by about 1.5 Cc dVCC/dt / gm1, which leaves the
       window with edges faster than a few us.
     - Margin
     - None within this architecture. The window holds with 10 us edges, and
       the deviation with 1 us edges is printed.
     - Own rows ``line_step_low`` and ``line_step_high``; stretch rows
       ``line_step_fast_low`` and ``line_step_fast_high``, missed
   * - F1
     - ``xschem/compare.tcl`` was a netlist comparator used only by its own
       tests, which duplicated the sign-off's LVS.
     - Process
     - Removed with its tests and cases. LVS is the sign-off's.
     - LVS of both configurations
   * - F2
     - The gm/ID sizing proposed the pass device at nf = 100, while
       ``niprail_pass`` had nf = 50.
     - Consistency
     - The pass sweep uses 20 um fingers, as drawn, and the pair is sized at
       8 fingers a side. ``make gmid`` proposes W = 1000 um at nf = 50 and
       W = 70 um at nf = 8.
     - ``make gmid`` in CI
   * - F3
     - The README called the regulator stable at no load, where the loop bench
       shows about 40 deg of phase margin, about 10 dB of gain margin at
       ss_cold, and under 45 deg below a few microamps of load.
     - Documentation
     - The README gives the no-load margins of the extracted CI run beside
       the own row that holds them.
     - Own row ``phase_margin_no_load``, every corner
   * - F4
     - The no-bias start-up output reached 0.073 V at ss, 125 C and 5.5 V,
       against its own 0.1 V row.
     - Margin
     - Recorded with its cause in the crossing note.
     - Own row ``startup_no_bias``, and the crossing run
   * - M1
     - OpenVAF compiles ``cross``, ``timer``, ``transition``, ``idtmod`` and
       ``absdelay`` and gives wrong results, so a model that switches its
       enable with events would simulate wrongly without an error.
     - Model
     - The model uses none of them. Enable, supervisor and taps act through
       tanh steps of VCC, EN, IREF and the selects.
     - ``make model`` in CI, and the model bench at every corner
   * - M2
     - A model compared with the transistors on the DC output alone can be
       wrong in the loop, the bias current or the start-up and still pass.
     - Model
     - The model bench also prints the model's and the extracted transistors'
       quiescent current, phase margins at 0.1 and 5 mA and start-up time, each
       with an own row on the difference.
     - Own rows ``model_iq_agreement``, ``model_pm_light_agreement``,
       ``model_pm_full_agreement`` and ``model_startup_agreement``, every
       corner; planted fault ``divider_schematic_tap``
   * - D1
     - ``make regulator`` in a fresh clone with an empty HOME stopped with "there
       is no file build/model/niprail.osdi": the configuration loads the model
       and no target before it built it.
     - Set-up
     - Every target that runs signoff depends on the model. ``.ci/run`` first
       runs ``make regulator`` in a copy of HEAD without build/.
     - First step of ``.ci/run``
   * - D2
     - With PDK_ROOT unset the Magic command read ``/sky130A/...``, and a
       wrong PDK name passed every target.
     - Set-up
     - The Makefile sets PDK_ROOT and PDK first and stops on any kit other
       than sky130A, naming it.
     - ``tests/build.test`` with the made-up kit nokit
   * - D3
     - A deleted leaf layout script left the old cell in build/, and
       ``make layout`` said nothing to do.
     - Build
     - Each cell's rule names its script, so a missing script stops the build
       with its name.
     - ``tests/build.test``, on a copy of the tracked files
   * - D4
     - The release clamp's sense inverter (L = 1 um) sat half on at no load:
       2.7 uA at tt and 5.7 uA at ff and 125 C, 50.06 uA in all there.
     - Own row
     - XMIP and XMIN at L = 8 um (44.40 uA at ff and 125 C before the boost
       leaf, schematic, ``signoff sim ... quiescent``). The model's quiescent
       tolerance went from 20 % to 5 %.
     - Own rows ``quiescent_every_corner`` and ``model_iq_agreement``, every
       corner
   * - D5
     - The input pair's dummies were separate diffusions, so only the outer A
       fingers saw a diffusion edge (about 2.7 mV at VOUT).
     - Offset
     - The pair is one 18-finger diffusion with a tied-off dummy finger at
       each end (XMD1, XMD2 in the schematic).
     - Locked mismatch rows on the extraction; README matching table
   * - D6
     - The tail units' centroid lay 17.25 um (y) and 2.76 um (x) from the IREF
       diode, the bleed's 18.4 um.
     - Matching
     - Three rows of 13 units, tail and bleed in a checkerboard that is point
       symmetric about the diode; the tail's centroid is the diode's. The rows
       are 15 units since the brown-out tails and end dummies were added.
     - README matching table, read against ``layout/niprail_units.tcl``
   * - D7
     - The model fit set the tail to 16 uA and left several parameters
       unfitted without saying so.
     - Model
     - The tail comes from the bias fit; the fit fails if a parameter is
       neither fitted nor listed with its reason.
     - Model bench rows, ``tests/fit.test``
   * - D8
     - The datasheet's curves disagreed with its table (loop plot with taps
       deselected, start-up timed differently), and it lacked minimum and
       maximum quiescent current, ratings, thresholds and a load-capacitance
       range.
     - Documentation
     - Each curve states its conditions and source beside the table's; the
       missing sections were added.
     - ``doc/datasheet.md`` against the final run's values
   * - D9
     - One mismatch sample at two cold crossings solved a DC point off
       equilibrium (VOUT near 0 V), which was ngspice's 10 us transient
       fallback.
     - Bench
     - The regulation bench lets the fallback run 1 ms. In the crossing run
       on the final design every sample regulates at both cold crossings
       (1.7954 to 1.8157 V under mismatch, extracted).
     - Crossing run in ``doc/notes/crossings.md``; pending row removed
   * - D10
     - Magic adds about 1.9 pF across the Miller array, which raises the
       extracted no-load margin a little.
     - Documentation
     - Stated in the README beside the extracted no-load margins.
     - README
   * - D11
     - The supervisor's MIM units lay over its devices and wiring, 522 capm.10
       edges that signoff's decks do not check.
     - Layout
     - The supervisor and the assembly keep nothing but metal 2 under a MIM
       plate. ``make capm`` runs the kit's capm.10 lines on ``niprail`` in CI.
     - ``make capm`` (zero edges), ``tests/capm10.test``, pending row
       ``capm10`` for the tool's gap
   * - S4
     - A 1 us supply edge at ss and 125 C moved VOUT from 1.03 to 2.51 V: the
       pair had to supply Cc dVCC/dt, 42 uA at 1 V/us, from its 16 uA tail.
     - Function
     - See B1. With the feed-forward the same edges give 1.570 to 2.065 V at
       0.1 mA and 1.662 to 1.939 V at 5 mA (extracted, ss_hot).
     - Own row ``line_step_fast_peak`` and stretch rows
       ``line_step_fast_low`` and ``line_step_fast_high``; the 0.1 mA case is
       open with three attempts
   * - S5
     - A 1 ohm short on VOUT drew 273 to 331 mA, and VOUT rose to 3.7 to
       5.1 V when it was removed, because the amplifier had driven GATE to
       VSS.
     - Protection
     - A 1/2000 replica of the pass device against five bias units in
       ``niprail_boost`` pulls GATE up by about 0.13 times the pass current
       above 11 to 15 mA (design note on the current limit). The short settles at 12.5 to 16.0 mA, and VOUT is
       back in the window within 2 us, at 1.806 V at most (extracted).
     - Own rows ``short_current``, ``short_settling``, ``short_recovery`` and
       ``short_release_peak`` on the ``short`` bench; planted fault
       ``limit_replica``
   * - B1
     - A larger tail alone cannot hold a 1 us edge, since the pair delivers the
       Miller current only from an input error.
     - Function
     - ``niprail_boost``: a 2 pF MIM unit from VCC into a class-AB input,
       mirrored 1:1 then 1:23 into GATE, so the Miller current comes from
       outside the pair. Both capacitors are MIM units and track.
     - Stretch row ``supply_rejection_stretch`` (met), own rows on the
       line-step bench
   * - B2
     - BO_A sits at the window's lower edge, so a sample whose VOUT settles
       low would flag on the specification's load step.
     - Function
     - The no-flag row holds BO_B only. BO_A reports every excursion below its
       threshold. On the load step the lowest VOUT is 1.745 V (ss_hot), 36 mV
       above BO_A's highest falling threshold with mismatch (1.709 V), and the
       datasheet gives both.
     - Own rows ``brownout_load_step`` (BO_B), ``brownout_threshold``,
       ``brownout_threshold_mismatch`` and ``brownout_response`` (BO_A and
       BO_B)
   * - B3
     - A faster loop runs into the divider's feedback pole near 4.5 MHz at
       ss and -55 C.
     - Margin
     - The adaptive tail adds I_pass/50 (about 100 uA at 5 mA), which puts
       the crossover at 5 mA at 0.81 to 1.23 MHz (extracted loop bench), well
       under the pole, so no capacitor from VOUT to FB was needed.
     - Locked ``phase_margin`` at 5 mA (60.7 deg at ss_cold, extracted, with
       the brown-out comparators on the taps)
   * - B4
     - Selecting a tap pulls both taps down by several hundred millivolts for
       tens of nanoseconds, past both comparators' thresholds.
     - Function
     - Each flag rises only after its comparator's decision has lasted about
       0.5 us (one bias unit discharging a 10 x 10 um MIM unit), inside the 2 us
       response.
     - Own row ``brownout_select`` on the regulator bench (highest flag
       3.6e-5 VCC while both selects are raised and dropped)
   * - B5
     - Circuits under the Miller array break capm.10.
     - Layout
     - The assembly is a column beside the array with nothing but metal 2
       under any plate, within an own area row.
     - Own row ``area`` of ``niprail_layout`` and ``make capm``
   * - E1
     - Extracted runs: at fs and -55 C the limit fell below 5 mA; 100 ns
       select edges at 5 mA lifted VOUT past 1.89 V and put over 5.5 V
       across gates.
     - Documentation
     - Claims narrowed.
     - Pending row ``gate_oxide``
