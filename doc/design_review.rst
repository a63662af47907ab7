Design review
=============

The converter plan was reviewed before design work by readers who had only
the specification and the plan, and again later by a second reading of the
plan. The first cut was then read as netlists, benches and waveforms and run
from a clean clone (F1 to F4), and the comparator's self-timed reset, a change
of topology, was given to a reader who had no part in it to break with
simulations at the worst corners (C1 and C2). The error and noise model,
the controller's self-checking bench and its flow constraints were given to
another reader who had no part in them (M1 to M3, T1 and T2), and M4, L1 and
L2 were met while they were built. Each finding below holds a failing case that was worked through by
hand. The table gives the fix that the design carries and the test or run
that covers it. Where the covering part is not built yet, the finding stays
on the pending list of the sign-off (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - After power-down release, VCM starts from VSS and the OTA tail is
       weakest at slow and 0 C. With two sampling cycles the first cycle 0
       dumps about 1.1 pC into VCM, VCM is 0.2 to 0.3 V high at the
       sampling instant and the first code is wrong.
     - high
     - The controller samples for six cycles after the synchronised PD
       falls. The tail is at least 0.6 uA at slow (0.68 uA simulated).
     - The wakeup bench prints ``wake_us`` and the VCM error at the first
       sampling instant, for inputs at both ends of the range and PD
       released at two clock phases, at every corner. The controller test
       checks the six sampling cycles after reset, release and every PD
       pulse.
   * - R2
     - DOUT copied from the trial register at cycle 0 always carries the
       trial 1 in bit 0, so quantisation doubles and the SNDR falls to
       about 48.5 dB while the 1 LSB rows still pass.
     - high
     - DOUT takes bits 8 to 1 of the trial register and the bit-0
       decision straight from the comparator.
     - The controller test checks every DOUT bit with an ideal
       comparator (codes 0, 1, 2, 85, 170, ... 511). The converter bench
       needs exact codes at the mid-code DC inputs.
   * - R3
     - VALID at the first cycle 0 after reset or release flags a reset
       value or an abandoned word, which can pass a 2 LSB wake-up test.
     - medium
     - A result-ready flag, set only when bit 0 resolves and cleared by
       RST_N and PD, gates VALID.
     - Controller test cases for reset, release, PD at cycle 6 and reset
       mid-conversion. The wakeup bench's measurement fails if a VALID
       after a release belongs to an instant before it.
   * - R4
     - A PD pulse shorter than a cycle powers Vcm down through the pin
       while no clock edge sees it, and the next code is flagged valid.
     - medium
     - Both synchroniser stages are set asynchronously by PD, and Vcm is
       powered down by the pin or the synchroniser's output, so every
       pulse restarts the wake-up sequence.
     - Controller test with PD pulses of 0.3, 0.9 and 1.5 cycles at
       three phases, and the pd_pulse bench on transistors (F4).
   * - R5
     - A one-shot 2 mV decision-time deck can measure nothing when the
       SR latch starts in the answer's state, and offset shifts the
       effective input.
     - medium
     - The comparator_delay bench clocks -2, +2 and -2 mV in turn and
       prints the larger delay of the later two edges.
     - comparator_delay, and hand runs with the latch forced high and low
       by .ic (see the design notes).
   * - R6
     - The offset budget left the latch too little once the input pair
       was counted as a pair, so 30 samples could put the estimate at the
       12 mV limit.
     - medium
     - The sigma is split by device: input pair, latch, rest.
     - comparator_offset with 30 samples at three corners in CI, and
       300 samples at slow and fast outside CI (sigma 1.58 mV and 1.62 mV,
       recorded in the design notes), and ``make latch-terms`` with the
       latch's mismatch off (latch term 0.47 mV to 0.66 mV).
   * - R7
     - The CPU table counted one run a bench, not corners, samples and
       faults.
     - medium
     - The table counts runs, corners, samples and faults, and the first
       transistor conversions are timed.
     - Run times are recorded in the design notes.
   * - R8
     - The once-off crossing list ran fast and cold in place of fast and
       hot at low supply.
     - medium
     - The crossing list follows the specification.
     - ``make crossings``: the blocks' benches at seven crossings and the
       converter at ff, 70 C, 1.08 V, recorded in the design notes. It
       found 68 nA of power-down current at ff, 70 C, 1.08 V, now 27 nA and
       kept as the row ``powerdown_current_low_supply``.
   * - R9
     - Budget figures were off (MIM unit area, side capacitance, mismatch,
       switching charge).
     - low
     - Corrected in the plan.
     - The cdac bench prints each bit's capacitance.
   * - S1
     - An offset search that changes a parameter with alterparam and
       reset redraws the kit's mismatch at every step. For a true sigma of
       5 mV the results gather near zero and the row passes at about
       10 mV.
     - high
     - The comparator_offset bench steps its input source with ``alter``
       and never resets, so the search sees one draw, and it checks in
       the same run that the decision flips across the offset found.
     - comparator_offset with 30 samples at every corner, and the hand
       runs in the design notes.
   * - F1
     - DC sweep at ff, 1.32 V, 70 C: the end points read one code inward
       (25 for 24, 476 for 477). The input pair's gate current drained the
       far top plate while the decided StrongARM held that device in
       inversion for the rest of the clock's high half.
     - high
     - A self-timed reset returns the StrongARM to reset a few gate delays
       after its decision while the SR latch keeps it. Diagnostic runs
       with the gate current off and with ideal top switches put 0.69 LSB
       of the first cut's 0.82 LSB on the gate current and about 0.01 LSB
       on the top switches (design notes).
     - The converter's DC sweep at every corner, and the residue bench
       with the project's own row ``end_code_charge`` (at most 0.25 LSB
       at every corner).
   * - F2
     - vcm_loop at fast: the operating point converged only through
       ngspice's transient fallback, so the .ac could sit on a wrong bias.
     - medium
     - The open-loop copy's open top plates had no DC path. The bench
       holds them at half of VREF through 1 Gohm.
     - vcm_loop at every corner with no fallback note.
   * - F3
     - The sine's codes lagged the input by about 20 ns at typical. A delay
       that differs between the sides or with the input would cost SNDR.
     - medium
     - None needed: the differential delay is 16.6 ns at typical, 112 ns
       at slow and 6.3 ns at fast, and varies by at most 3.3 ns over the
       input range. The datasheet states it.
     - The aperture bench at every corner (figures in the design notes).
   * - F4
     - A PD pulse shorter than a cycle, and PD in the middle of a
       conversion, were checked only with an ideal comparator.
     - medium
     - None needed on transistors.
     - The pd_pulse bench and the project's own row ``pd_pulse_codes`` at
       typical.
   * - C1
     - Self-timed comparator at -231 LSB, fast: in reset the input device
       whose gate sits on the low plate (0.086 V) has its drain at AVDD and
       its source near 1.0 V, and its gate current charges that plate by
       about 0.05 LSB a cycle, now for the whole cycle. The residue row
       reads 0.22 LSB on the schematic against its 0.25 LSB limit, and the
       residue method cannot see drift before bit 8 (about 0.08 LSB more,
       an estimate).
     - medium
     - None yet. The converter's codes are exact at every corner, and the
       extracted comparator gives 0.20 LSB. A longer, narrower pair of the
       same area (less gate-drain overlap) is the candidate if the margin
       is needed.
     - The residue bench and ``end_code_charge`` at every corner; the
       reviewer's comparator-alone droop runs (0.049 LSB a cycle clocked,
       0.052 LSB held in reset, 0.44 LSB for the first cut).
   * - C2
     - Power-down at fast, 70 C, 1.32 V: the added gates raised the
       comparator's own leakage from 3.95 nA to 8.64 nA, most of it through
       the minimum-length pmos of the clock inverter.
     - low
     - That pmos is now 0.3 um long (6.39 nA for the comparator alone in
       the reviewer's run).
     - powerdown at every corner.
   * - M1
     - Model agreement: eight inputs a quarter LSB from an edge and a 1 LSB
       tolerance cannot fail until the model is off by about 1.25 LSB. An
       ideal quantiser fed the transistor codes of the three corners gives
       0, 0 and 1 LSB, and offsets from -2.9 to +4.8 mV or gain errors from
       -0.5 to +0.3 % pass everywhere.
     - medium
     - The project's own row ``agreement_points`` counts the points whose
       codes differ, with at most 0. The points alternate below and above
       an edge, and the two near the ends sit outside theirs, where charge
       lost in a conversion pulls the code inward.
     - ``agreement_points`` and ``model_agreement`` at every corner; the
       once-off agreement with two mismatch samples at typical.
   * - M2
     - Model slips that passed every unit test: the n array read from the
       p array's capacitances (up to 0.9 dB of SNDR at slow, 70 C), kT/C
       dropped or drawn once for both plates, comparator noise halved or
       doubled, harmonics left out of the SNDR, leakage counted for half a
       cycle or the n side read from the p curve.
     - medium
     - Tests of each: bit 8 heavy on the p side and light on the n side
       cancel, kT/C of a 1 fF plate, the flip probability at three noise
       levels, a third harmonic 40 dB down, and the edge shift of a charge
       a cycle on either side at bit 8 and bit 0.
     - ``tests/test_model.py``.
   * - M3
     - The comparator noise read at the midpoint of the integration window
       is about 17 % low in rms at slow, 70 C, because the pair is off
       for the first 40 % of the window and its gain rises through it.
     - low
     - The pair's output noise power and gain are averaged over five times
       across the window before the noise is referred to the input. The
       latch phase is still left out, and the printed figure says so.
     - Every model run prints the estimate. The records' noise sweep gives
       52.06 dB at 1.0 mV rms, about six times the estimate.
   * - M4
     - Fast corner, +249.75 LSB: the transistors give code 504 and the
       model 505. The model's first cut had no leakage, and the leakage
       deck of the comparator and open top switches accounts for about half
       of the 0.20 LSB that the residue bench shows at the ends.
     - medium
     - The model has a leakage term from that deck. The rest is not found
       and stays on the pending list (design notes, Model against the
       transistors).
     - ``agreement_points`` at fast.
   * - L1
     - At cycle 0 the drivers release and the bottom switches close on the
       same rising edge, so break-before-make is enforced only when the
       drivers take the plates.
     - low
     - None. The overlap falls 1.67 us before the sampling instant, and the
       input settles within the sampling phase.
     - converter and sine on transistors (exact codes).
   * - L2
     - Power-up with PD high and RST_N never asserted: DOUT stays unknown
       until the first conversion loads it, while every other output is
       defined within a quarter cycle.
     - low
     - DOUT is cleared only by RST_N, so the last result stays readable in
       power-down. The datasheet asks for RST_N at power-up. VALID is never
       high while DOUT is unknown.
     - The reset test's power-up case, printed but not counted.
   * - T1
     - The bottom switches' output delay counted from the falling edge
       only, so paths launched by rising edges (cycle 0, power-down) were
       allowed 457 ns instead of 40 ns.
     - low
     - A 40 ns bound on the paths to bp_en and bp_en_b themselves.
     - ``flow`` (38.5 ns of slack from pd_sync to bp_en at slow).
   * - T2
     - cmp_clk is reported as the one unconstrained endpoint, so nothing in
       the flow bounds its latency or slew.
     - low
     - None. It is a generated clock, its gate's enable is timed as a data
       check on both edges, and it reaches the comparator through an
       sg13g2_buf_2 in every transistor bench.
     - ``flow``, whose routed result puts the gate's hold check at 0.336 ns
       at fast behind the resizer's hold buffer, while the worst hold at
       fast is pd_meta to pd_sync (0.114 ns), as in the design notes (G6);
       the converter benches.

Cases the reviewer ran against the self-timed comparator that did not fail:
the decision at 2 mV at slow (3.17 ns); inputs down to 1 nV after a 0.4 V
opposite decision at slow, typical and fast (every decision full swing,
at most 4.33 ns, no runt on SP or SN); the margin from Q crossing mid-rail
to SP and SN falling (0.72 ns at slow, 0.29 ns at fast, 0.27 ns at worst
over 10 mismatch samples at fast); power-up with the clock held low and
held high (no state that never evaluates or evaluates while CLK is low);
clock pulses of 0.71, 1.71 and 3.21 ns at slow (no false decision, Q kept);
offset over 30 samples at every corner; and hysteresis after a 0.4 V
decision of either sign (0 uV at every corner and over 6 samples at slow).

Cases the reader of the model, controller bench and flow ran that did not
fail: the model's comparator sign and offset sign, which side carries the
code and which its complement, the dummy at VSS, bit 0 from the comparator,
kT/C over the whole top-plate capacitance, the parasitic's attenuation and
the code formula, each against the netlists and the controller; every
parser of the model with missing, garbled or NaN input; fourteen controller
slips that change behaviour, each caught by the bench or the reset test,
and three that do not change behaviour in RTL (no false failure); the
comparator-clock gate mapped to a nor2b with the checks on the right edges,
the multicycles and the derate applied, and the flow's reported slacks.

Review of the drawn comparator, the model, the flow and the datasheet
---------------------------------------------------------------------

The converter was read again once the comparator was drawn, together with
the model, the controller's flow and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - The residue at -231 LSB at fast moved from 0.216 LSB at reltol =
       1e-4 to 0.35 LSB at tighter settings with the schematic comparator,
       and the converter deck with the extracted comparator found no
       operating point at 1e-5.
     - high
     - The extracted comparator's residue was run at 1e-4, 1e-5 and 1e-6
       and stayed within 0.001 LSB. The SR latch is started low with a
       ``.nodeset``, so the operating point converges at 1e-5 at slow and
       fast. The shunt was raised to 1e13 (G2), and ``itl1=1000`` lets
       the typical decks converge directly too; started from the transient
       fallback without it, the residue at typical read 0.113 LSB against
       0.0003 LSB. The co-simulated controller drives every output low at
       the operating point, so the macro's simulation netlist now holds
       its reset levels there, the SR latch is held by an ``.ic``, and
       ``pivtol=1e-18 pivrel=1e-6`` let the model's leakage deck converge:
       no deck falls back in CI, and the residue reads -0.002 LSB at
       typical. Every figure that rests on a fraction of an LSB was run
       once more at a tighter setting, without the shunt.
     - CI of ``fa1a3a5`` (residue, converter, model_agreement at every
       corner, no transient fallback); design notes, Simulator setting
       and the top plates' charge: residue at every corner, converter and model_agreement at
       fast, at the chosen setting and one tighter, with CPU times;
       Operating point at typical.
   * - G2
     - About 0.5 nA left the high top plate in the bit-8 cycle, and both
       plates near Vcm fell 0.15 mV/us to 0.23 mV/us with the clock
       stopped, in the converter and in no block deck.
     - high
     - Found with 0 V sources in series with each branch of the plates:
       the configuration's ``rshunt=1e12`` put 1 Tohm on the inner node of
       each of the 512 cap_cmim units of a side, 1.95 Gohm on each plate.
       The shunt is now 1e13, the smallest that keeps the power-down
       bench's operating point at slow. The model's leakage deck now runs
       the converter's own top-plate netlist, stepped as in a conversion.
     - Branch currents at fast, recorded; ``residue`` (end_code_charge) and
       ``model_agreement`` (agreement_points) at every corner in CI.
   * - G3
     - The comparator's tail floats in reset and carries the previous
       cycle's level, so the pair's gate charge differs before and after a
       decision.
     - medium
     - None. Holding the tail at AVDD in reset made the residue worse at
       the chosen setting (0.100 LSB against 0.061 LSB at fast), so the
       tail stays floating. Its level is printed with the branch currents.
     - Residue at fast with the tail held and as designed, design notes.
   * - G4
     - A 100 us clock stop in cycle 5 at -231 LSB moved the code by +3 LSB
       at fast, and the datasheet said nothing of a stopped or slow clock.
     - medium
     - The cause was the shunt of G2. The datasheet states the longest
       clock stop that kept the code within 1 LSB at fast, 15 us in cycle 3
       at -250 LSB (175 us in cycle 5 at -231 LSB), and the lowest steady
       clock, 100 kHz.
     - ``clock_stop_code``, a row of the project's own at fast (15 us in
       cycle 3 at -250 LSB, a 10 ns step, checked once at 5 ns), and
       ``make clock-stop``, design notes.
   * - G5
     - An integrator could not instantiate the macro from the datasheet and
       README alone. Neither named the netlist, its port order, the
       controller's build step, the parameters or the kit's files, nor the
       pins' sources, edges, loads or the shortest RST_N pulse. The pins
       were D8 to D0 in the netlist and DOUT[8:0] in the documents. DOUT
       and VALID were ideal bridge outputs at the vdd parameter's level,
       and the README's wake-up row called the first sampling instant the
       first code.
     - medium
     - The datasheet's Integration section gives the netlist, port order,
       files, parameters and the pins' conditions in the benches, with an
       example deck that ``make example`` runs. The netlist's result pins
       are DOUT8 to DOUT0, each driven by an sg13g2_buf_2 on DVDD, and each
       wake-up figure names the event it ends at.
     - ``make example`` (codes 68, 261 and 429, all exact, at typical on
       the schematic); the converter bench at typical with the output
       cells (all eight codes exact, 3.36 uW of analog power, schematic
       with the extracted comparator).
   * - G6
     - The design notes' hold figure for the comparator clock's gate at
       fast (0.195 ns) was stale. The resizer had put a hold buffer on the
       enable, so that check read 0.336 ns, and the worst hold at fast was
       pd_meta to pd_sync (0.114 ns).
     - low
     - The design notes and T2 give the routed result.
     - ``make flow`` (gate hold check 0.336 ns at fast and 0.923 ns at
       slow, worst hold 0.114 ns and 0.271 ns, both pd_meta to pd_sync).
   * - G7
     - Under mismatch the model and the transistors differ at 1 or 2 of the
       8 points in each sample while staying within 1 LSB, because the kit
       draws mismatch in netlist order and the block decks and the
       converter deck get different draws from one seed.
     - low
     - None. agreement_points is judged without mismatch, and the model's
       samples are draws of the same distributions. The row's description
       says so.
     - ``model_agreement`` with 3 samples at slow, 70 C, at the 1e12 shunt
       because the chosen setting finds no operating point there (every
       point within 1 LSB; 1, 8 and 1 points differ), design notes.
   * - G8
     - The datasheet let inputs move from the sampling instant and
       estimated 120 kohm of source; steps 0.1 us after the instant, or
       100 kohm at slow, moved codes.
     - medium
     - Datasheet, Conversion timing and Source impedance.
     - Converter runs outside CI.

Review of the top plates' charge and the integrator's view
----------------------------------------------------------

The converter was run again from a clean clone once every deck reached its
operating point directly, its configuration, pending list, macro netlist and
wake-up waveforms were read, and an integrator's deck was written from the
documents alone. Two checks held: the model against the transistors at
eight inputs 0.15 LSB from code edges at fast, and the residue at fast at
reltol = 1e-5. The findings below were then fixed or covered.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K1
     - The clean-clone CI run used about 12,100 s to 13,100 s of CPU, 109
       minutes of a two-core machine against CI's 120, before the arrays
       add their extractions. The wake-up bench simulated 209 us and
       twenty conversions for four releases.
     - high
     - Every conversion that tested nothing new was removed, with every
       case kept: the wake-up bench keeps each release's first and one
       settled conversion (114 us), the DC sweep, the agreement bench, the
       sine and the residue judge the first conversion after reset, and
       the model's SNDR bench no longer runs the leakage deck, which moves
       its SNDR by at most 0.02 dB. The run is still above 9,000 s of CPU
       on this machine, so that figure stays pending.
     - The clean-clone CI run of ``50b7e6f``: 15,026 s of CPU, each bench's
       time at each corner in the design notes (CI time).
   * - K2
     - After a wake and a conversion the power-down current at slow read
       0.48 nA 1.5 us to 4 us after PD rose against 0.09 nA for a macro
       that never woke, and the VREF share was still falling.
     - medium
     - Traced to the node between each driver's two pull-up pmos, kicked
       above VREF on the 20 drivers at VREF when PD rises and leaking back
       as about 1/t. The powerdown bench measures from reset and 10 us to
       20 us after a conversion, and the rows read the larger. The
       datasheet says from when the figure holds.
     - ``powerdown`` at every corner and at ff, 70 C, 1.08 V in the CI run
       of ``50b7e6f``; the branch currents in the design notes (Power-down
       current after a conversion).
   * - K3
     - The datasheet gave 14.50 us to 14.92 us to the first VALID for two
       release phases, the documents said nothing of PD while VALID is
       high, listed only schematic netlists, asked for an edit of the
       macro's file to find the controller and disagreed on ``vref``.
     - medium
     - The datasheet states the timing once, by edges and microseconds
       over every phase, the rule for PD, VALID and DOUT, the extracted
       comparator's netlist and the command that writes it, the ``$root``
       link that needs no edit and where the ``.spiceinit`` sits. The
       macro reads only ``vdd``, and the README says so.
     - ``make example EXAMPLE_CORNER=slow``: three single conversions
       with PD high between them, on the extracted comparator, every code
       exact and held by DOUT through power-down.
   * - K4
     - With PD high at ss, 1.08 V, 0 C the operating point printed
       "V(i1,c) voltage is greater than specified by vmax" for the VCM
       generator's rhigh resistors.
     - low
     - None needed. The warnings come from one failed first Newton
       iterate before gmin stepping, and the kit leaves vmax at 9.9e9 V.
       At the solution every resistor end lies within 1.32 V of its body,
       and the kit gives no voltage rating for rhigh.
     - Block operating points at every corner and a scratch copy of the
       models with vmax at 1.0 V and 1.4 V (design notes, The VCM
       generator's rhigh in power-down).
   * - K5
     - The README carried the history of the simulator settings and of
       CI's time across five commits, which hid the macro's figures.
     - low
     - That history moved to the design notes (Simulator setting and the
       top plates' charge, CI time). The README gives the macro, its
       results with the run that made them, the build and test commands
       and the files.
     - Read.

Findings while the arrays were drawn
------------------------------------

The capacitor arrays were drawn, extracted and put back into every
converter bench and the model's block decks. The findings below were met
while that was done, each with a run that showed it, and were then fixed
or covered. No reader outside the work read the drawn arrays.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - The first extraction left the substrate under the array as a node
       of its own, tied to ground by 1e15 ohm. Every bus and the top plate
       coupled to it (B8 28.5 fF, TOP 12.9 fF), so each bus reached the
       top plate through it in series, about 4.6 fF for bit 8.
     - high
     - A P+ substrate tie beside the ring's left and right sides, tied to its
       VSS lower plates, so the substrate is VSS.
     - The extracted netlist holds no floating node. Row
       ``bit_weight_error`` of ``signoff/cdac.toml`` at every corner.
   * - A2
     - With the bottom-plate lines on Metal4 and nothing under the gaps
       between rows, the lines faced the top-plate sheet at every gap. The
       centre columns, with five lines each, coupled more per unit than
       the outer ones, and bit 8 read 0.07 LSB light.
     - medium
     - Lines on Metal3 under the lower plates, and a VSS strip on Metal4
       under every gap between rows. Bit 8 is now 0.019 LSB light at
       typical, the worst group.
     - Row ``bit_weight_error`` (own limit 0.05 LSB) at every corner, and
       the coupling table of the design notes (Capacitor arrays).
   * - A3
     - The cdac bench and the model's capacitance deck drove every group at
       once and read each group from its own source's current. On the
       extracted array that counts a bus's wiring to VSS and to the
       substrate as weight (170 fF on bit 8).
     - high
     - Both decks drive one group at a time and read its charge from the
       top plate's source.
     - The cdac bench's ``wiring_b8_ff`` to ``wiring_bd_ff`` equal the
       extracted netlist's couplings to TOP, to the digit, at typical.
   * - A4
     - The ring's 100 dummies put 214 fF on each top plate at typical. The
       differential step at the comparator falls by 14 %, and the
       comparator's noise and offset referred to the input grow by 17 %.
     - medium
     - Kept, so that the outer units see the inner units' top-plate
       surroundings. The model reads the ring with the other top-plate
       loads, so the SNDR rows include it.
     - ``model_sndr`` at slow, 70 C and typical with 20 samples in the
       clean-clone CI run of ``dc0bb3e`` (54.46 dB and 54.43 dB at
       worst); the noise sweep of ``make model-records``.
   * - A5
     - The model's planted fault took four units out of bit 6 in
       ``spice/cdac.spice``. With the arrays extracted, the benches
       simulate the drawn array, so that patch no longer reaches a
       simulation and LVS would fail first.
     - medium
     - The fault now swaps two lines of the generator's column ladder,
       from which both the netlist and the layout are built, so LVS still
       matches and bits 5 and 6 carry 64 and 32 units.
     - Fault ``cdac_ladder_swap`` (row ``sndr``) in the clean-clone CI
       run of ``dc0bb3e``: 21.08 dB to 21.11 dB. The layout fault
       ``cdac_track_clash`` of ``signoff/cdac.toml`` shorts B3 and B4 and
       fails LVS there.
   * - A6
     - The extracted wiring loads the bottom plates far more than the
       estimate of 5 fF and 0.25 fF a unit: bit 8 sees about 170 fF to VSS
       and 270 fF to the other buses beside its 548 fF of MIM.
     - medium
     - None needed in the drivers and switches, which settle within their
       half cycles with the extracted loads. The analog power at typical
       rose from 3.36 uW to 3.56 uW.
     - ``converter``, ``sine``, ``wakeup`` and ``residue`` at every corner
       on the extracted arrays, in the clean-clone CI run of ``dc0bb3e``:
       the DC sweep and wake-up codes exact, the sine within 1 LSB,
       3.561 uW at typical.

Review of the duty-cycled mode
------------------------------

The plan's duty-cycled mode was read against the specification, the
controller and the datasheet by one reader who had no part in it, before
it was built. The findings below changed the plan, and the table gives the
run that covers each in the design.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - At RATE = 1 to 7 every sample is a first conversion after a wake.
       A hold cut until the first code is just within the wake-up row's
       2 LSB would let every such sample carry up to 2 LSB of error, and
       a VCM error, being common mode, hardly moves the code while it
       leaves the comparator at a common mode where its offset and delay
       were never measured.
     - high
     - The core is released H cycles before the conversion frame, H being
       the shortest hold at which VCM is within ±20 mV of its settled
       level at the sampling instant and the first code equals the settled
       code at every corner and crossing, plus one cycle. The search
       (``make hold-search``, on the drawn and extracted comparator and
       arrays) found 0 cycles everywhere, so H = 1.
     - Rows ``duty_code`` (0 LSB) and ``duty_vcm`` (±20 mV) of the
       wake-up bench at every corner, three duty-cycled conversions at
       ±250 LSB against the settled codes, in the clean-clone CI run of
       ``42a145f``; the hold search's
       ten cases at H = 0 and H = 1 (design notes, Duty-cycled mode).
   * - S2
     - A separate duty-cycled bench would cost about as much as the
       wake-up bench again, and CI's CPU was already above what a two-core
       machine runs in its 120 minutes.
     - high
     - The duty-cycled periods follow the wake-up bench's four PD
       releases in the same deck, so the reset and the settled codes are
       simulated once. A conversion costs about half of its former CPU
       (design notes, CI time), and CI is held at or below 9,000 s.
     - The clean-clone CI run of ``42a145f``: 5,600 s of CPU in all.
   * - S3
     - RATE from another clock domain, changed near a period's first edge,
       could be read as any word, and a metastable bit read differently by
       the power-down decode and the frame counter could start a
       conversion with the core powered down.
     - medium
     - RATE passes a two-stage synchroniser, and a new rate is taken at a
       period's end only when two successive synchronised samples agree;
       one rate register feeds both the counter and the power-down
       decode. The flow bounds RATE's paths at 40 ns and takes no hold
       check on them.
     - The controller bench's duty-cycle group (row ``logic_bench``):
       every RATE, RATE changes, the bits skewed by a few ns around the
       edges before a period's end, and two disagreeing samples in a row;
       every period lasts 12 x 2^r cycles for the old or the new r and no
       conversion frame is ever powered down. ``flow`` routes it with no
       violation and positive slack.
   * - S4
     - H depends on the arrays, which were schematic in the plan.
     - low
     - H is searched on the arrays as drawn and extracted, and again when
       they change.
     - The hold search's table in the design notes (Duty-cycled mode),
       which names the view of every block.

Review of the duty-cycled controller as built
---------------------------------------------

The controller's duty-cycled sequence as built, and the proposal to
shorten the PD pin's hold to the duty-cycled hold's value once it passed
the same search, were given to a reader who had no part in either, before
the shorter hold was built. The reader ran
48 Icarus runs of a checker that watches only the controller's pins and a
hazard analyser that tries every order in which the registers' changes can
reach each control's gate, over holds of 0 to 10, every RATE, 30 rate
changes, PD and RST_N pulses at every cycle of a period, and 6,000 RATE
changes with skewed and metastable bits, and one wake-up run at slow with
both holds at 0. No sequence failed: idle, wake and conversion lasted as
planned, the instants were exactly 12 x 2^r cycles apart, no conversion
was powered down and no cut conversion was flagged. The findings below
hold the weaker points.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - ``idle_q`` was cleared asynchronously by the synchronised PD, which
       also gates the controls directly. Had the clear reached the gates
       first, PD or RST_N asserted during idle could pulse top_en, bp_en
       and the drivers' controls for a fraction of a nanosecond.
     - low
     - ``idle_q`` clears at a clock edge while the synchronised PD is
       high, which always comes before a release.
     - The controller bench's duty-cycle and PD groups (row
       ``logic_bench``), the reset test (row ``logic_reset``) and the flow
       in the clean-clone CI run of ``42a145f``.
   * - D2
     - RATE bits whose changes are a cycle or more apart can be read, two
       samples running, as a word that was never set, which is then
       taken.
     - low
     - The datasheet asks that the bits change within half a CLK period of
       each other.
     - Datasheet, Duty-cycled mode.
   * - D3
     - Before it was shortened, nothing tested the pin's hold against the
       duty-cycled hold's criterion, and the wake-up bench's RATE step was
       timed for a hold of 4.
     - low, medium once shortened
     - The pin's hold was searched like the duty-cycled hold (``make
       hold-search-pin``), rows ``wake_first_code`` (0 LSB) and
       ``wake_vcm`` (±20 mV) judge it at every corner, and the bench times
       its RATE step from the fourth release.
     - Rows ``wake_first_code`` and ``wake_vcm`` in the clean-clone CI
       run of ``42a145f``.
   * - D4
     - The README's power for the slowest rate is analog power only. The
       controller keeps clocking at 1.2 MHz through idle on DVDD, about
       2 uW by the reader's estimate from the typical Liberty, which the
       co-simulation does not show.
     - medium
     - The README and the datasheet say analog power, and the datasheet
       states that the controller's DVDD power is neither simulated nor
       included.
     - Read.
   * - D5
     - The RTL comment said that no control changes at the edge where the
       core powers down, while top_en, the drivers' controls and vcm_pd do
       change there, as when PD rises. What the delay of ``sample_q`` and
       ``convert_q`` prevents is a pulse.
     - low
     - The comment says so.
     - Read.
