Design review
=============

The plan was reviewed before design work by reading it against the specification and working failing cases by hand. Each finding below names its severity, the fix that went into the design and the test or run that covers it. Results name the run that produced them and whether they are schematic or model figures. Rows whose run is not built yet say so.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 1
     - With the bench clock running in power-down, a controller of about 40 reset flops leaks about 1.2 µA at ff and 105 °C and burns about 1 µA more in its clock pins, so the controller alone draws 2.2 µA against the 2 µA limit.
     - serious
     - The controller gates its own clock with the kit's dlclkp while idle and keeps at most 28 flops; the budget at ff_hot is 0.8 µA for the controller and 0.8 µA for the macro.
     - Sleep bench with clk toggling, vdda current printed apart (``signoff sim signoff/atitherm.toml sleep --corner ff_hot``, schematic: 0.38 µA from vdda at 105 °C, against the 0.8 µA budget of the macro). The controller's vccd share needs its netlist of kit cells and stays on the pending list until the controller is synthesised.
   * - 2
     - The sampling capacitors load the diode nodes (about 65 nA into QL, 130 nA out of QH), and a model that takes ΔVBE from a DC sweep without switching would not see the 0.9 to 1.3 mV that the average currents would remove.
     - serious
     - The system bench prints the time-averaged and the end-of-phase diode-node voltages and a residue-refined count against the model. See case R2 below for which of the two the converter uses.
     - System bench figures dvbe_avg_error_uv, dvbe_end_error_uv, ones_fine_error (``signoff sim signoff/atitherm.toml system --corner tt``, schematic against model: time-averaged ΔVBE 108.68 mV, end-of-phase ΔVBE 109.66 mV, refined count 84.82 against 84.29).
   * - 3
     - With the kit's pnp, μ spans 0.144 over temperature, so one count is 0.72 °C and a trim step of 0.65 °C left a budget of 3.1 °C.
     - serious
     - Ct = 2 fF for a 0.33 °C step, the firmware map centred by half a count, loading modelled; the budget is 1.9 °C.
     - Known-answer tests of the model's cycle-by-cycle count (tests/test_model_loop.py, tests/test_model_sensor.py, passed). Rows trimmed_error and trimmed_error_mismatch on the model bench (``signoff sim -j 3 --samples 20 signoff/atitherm.toml model``, model with block values from the schematic and the extracted core): 0.38 °C at tt, 0.68 at ss_cold and 0.52 at ff_hot, 0.41 to 1.42 °C over 60 mismatch samples (doc/model.rst).
   * - 4
     - A row with only a maximum passes a signed error in its unchecked direction (a wake short of current prints −88 µV).
     - serious
     - Every bench prints the magnitude that a row bounds, and the signed value under another name.
     - Tests of each measurement with errors of both signs, a known answer and a missing or garbled input (tests/test_measure_*.py and tests/test_model_loop.py, 70 tests, all passed in ``make tests``).
   * - 5
     - The wake budget assumed a 0.8 V swing of vpm, but a long pfet_01v8 needs VSG ≈ 1.3 V, so vpm falls 1.2 to 1.4 V onto 8 to 12 pF and the 2 µA reference alone needs up to 8 µs.
     - serious
     - The controller's boost raises the vpm and vcasp sinks fivefold for the first two cycles; the cascodes are pfet_01v8_lvt.
     - Wake bench from a real power-down state (vpm at vdda, diode nodes discharged) at every corner (schematic, ``signoff sim`` of wake at each corner: 0.02 µV at tt, 0.04 µV at ss_cold, 0.10 µV at ff_hot, against 20 µV). The bench loads the diode nodes with fixed MIMs of the sampled capacitance, so the sampling kicks during the wake are not in this figure.
   * - 6
     - A decision that changes while a φ2 switch is closed moves the other capacitor set too.
     - minor
     - The comparator is strobed in the gap after φ2, and Cint's output switch opens only in φ1.
     - System bench figure changes_in_phase2, expected 0 (0 at tt in ``signoff sim`` of system, schematic).
   * - 7
     - A stuck code of 0 or 1024 from a part without bias would be accepted by the trim procedure.
     - minor
     - The procedure accepts a reading only within about ±30 counts of the nominal 65 °C code.
     - tests/test_trim.py: stuck readings of 0 and 1024, readings 31 counts off and garbled readings fail, beside a known answer and a swapped sign (passed). The model bench rejects such a part and prints its untrimmed error; the planted fault with one αCu unit left out reads 429 at 65 °C and is rejected at 40.85 °C (tt, model).
   * - 8
     - Resolution taken as the spread of repeated conversions reads about zero.
     - minor
     - Resolution is the rms error about a smooth fit over a fine temperature sweep, with noise.
     - Resolution row on the model bench (stretch): 0.207 °C at every corner (model), missed by the quantisation of the loop as predicted.
   * - 9
     - active_uw from the system bench misses the controller, which runs as RTL.
     - minor
     - The controller's vccd current is added once it has a netlist.
     - active_power row: the system bench adds the controller's vccd power from its netlist of kit cells at transistor level (benches/controller_power.sp). On cb9ddf8 in .ci/run it gave 89.13 µW at tt, of which 0.86 µW is the controller (extracted core, schematic rest, controller as kit cells).
   * - 10
     - The whole-circuit transient may take 10 to 20 minutes per corner.
     - minor
     - Only the nodes that the figures need are saved; no fault runs on the system bench.
     - CPU time per corner in the README. On 23db72d in .ci/run the transistor run took 889 to 937 s of CPU per corner and the whole .ci/run 38 minutes, over the 30-minute aim. With a 10 ns largest step (row D12) it took 405 to 418 s on cb9ddf8, and the whole .ci/run 18 minutes 45 seconds.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Fix
     - Covered by, result
   * - R1
     - Charge injected by the φ2 bottom-plate switches while Cint is connected stays on Cint every cycle. A net 1 fC a cycle moves μ by 0.39 %, which no model term carries.
     - Removed at its cause (finding 11 below): pout opens before any plate is released. The model takes the remaining error of each packet type from a short transient at both ends of the range.
     - Packet bench (schematic): the μ error is within ±0.3 count of 1024 at every corner and both ends of the temperature range, against +2.8 to +5.0 counts before. Model bench: μ error of the packets +0.18 / +0.10 (tt), +0.10 / −0.07 (ss_cold) and +0.10 / +0.13 (ff_hot) counts at 0 / 105 °C, and −0.6 to +1.9 over the mismatch samples (doc/model.rst).
   * - R2
     - Each sampling kick decays for about ten time constants before the phase ends, so the converter samples the unloaded ΔVBE, and a model that applies the average sampling currents as DC sources lowers ΔVBE by about 1 mV that the circuit never sees.
     - The model takes VBE_H and ΔVBE from the unloaded operating point of core and bias, with no average-current sources. The system bench prints the diode-node voltages at the end of the phases in which each packet samples them, beside the time averages.
     - In the sign-off run of .ci/run (schematic against model) the end-of-phase ΔVBE equals the unloaded front end within 1.1, 34 and 7 µV at tt, ss_cold and ff_hot, while the time average reads 1.0 to 1.1 mV lower, close to what the average currents predict. The refined count agrees with the unloaded model within 0.54, 0.96 and 0.90 count, and with the loaded one only within 0.97, 1.43 and 1.29 count. The case held.
   * - R3
     - The decision latched while rst_int shorts Cint selects the first packet. Counting only the decisions after it moves the code by one count with the sign of the offset.
     - The controller counts the decision latched at the end of the reset cycle and leaves out the one after the last packet; the model and the system bench use the same alignment, starting from the circuit's own first decision.
     - tests/test_model_loop.py (the applied-decision count is the same for either reset decision); system bench (the first decision was 0 at tt and 1 at ss_cold and ff_hot, and the count agreed with the model within 1 at every corner).
   * - R4
     - The ones counter holds the code, so code shows a partial count while a conversion runs.
     - The pin table of the controller states that code is valid from done until the next start and must not be read while busy is high.
     - The logic bench holds code to its result at every edge and on any change from done until the next E0, with a request in between (doc/controller.rst, RTL in Icarus: failures = 0 in ``signoff sim signoff/atitherm.toml logic``).

Findings during design
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Fix
     - Covered by, result
   * - D1
     - A 1 × 1 µm MIM, the kit's smallest, is 2.65 fF at tt and not 2 fF, because the model grows each edge by 0.15 µm. The trim step is therefore about 0.42 °C and its half-step term in the error budget ±0.21 °C instead of ±0.17 °C.
     - None in the circuit. The system bench reads every capacitor of the converter from the netlist at the corner, so the model uses the real value.
     - Model bench: the capacitors are read from the netlist at each corner, and the trim step at 65 °C is 0.607 count a word at tt (model/firmware_map.py).
   * - D2
     - The StrongARM's kickback decides inputs within about 3 mV of the threshold when the source impedances on its two inputs differ. In a first-order loop a wrong decision only moves the integrator state, so the count is not biased, but it is an error the model does not carry.
     - Equal buffers on both latch nodes and a 1 pF MIM on vcm.
     - System bench: the count agrees with the model within 1 at tt.
   * - D3
     - The pin buffers of the macro leaked 1.3 µA at ff and 105 °C with minimum-length devices.
     - 0.5 µm channels in every pin buffer.
     - Sleep bench at ff_hot, 0.38 µA for the whole macro (see doc/failures/macro_buffer_leakage.rst).

Review of the first landing
---------------------------

The landed circuit was reviewed on short transients of the macro at both ends of the temperature range. Each finding below was shown by a run. Figures are from the schematic netlists with the extracted core, from ``signoff sim`` of the named bench unless a scratch run is named, and the crossings from ``make crossings`` (doc/crossings.rst).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 11
     - The converter's own error moved with temperature: μ from the integrator steps was +5.0 counts of 1024 at ss and 0 °C and +2.5 at ss and 105 °C. The φ2 bottom-plate switches opened onto Cint, and the pout switch left a charge in proportion to the integrator state on a floating nint.
     - serious
     - pout opens first at the falling clock edge, the φ2 switches open after it, p1e closes at once, and the comparator reads nint. The pout switch is 1.26 µm with half-size dummies, the p1e switch has equal nfet and pfet channel area with half-size dummies, and the gates that pass vbeh and vbel are 1 to 2 µm with lvt nfets (D4 to D6).
     - Packet bench, row packet_drift (at most 0.5 count): drift 0.15 at tt, 0.35 at ss_cold and 0.02 at ff_hot. The first converter gave 0.35 at tt and 2.16 at ss_cold on the same bench (ff_hot was not run on it). μ error +0.07 / −0.07 (tt), +0.05 / −0.29 (ss_cold), +0.08 / +0.06 (ff_hot) counts at 0 / 105 °C. The crossings are in doc/crossings.rst.
   * - 12
     - vcm was too weak for its switched load (about 185 kΩ into 2.6 pF at ss_cold) and moved 164 to 444 µV between the ends of φ1 and φ2. The unselected trim units parked on vcm, so the trim step from word 16 to 15 measured +1.46 counts against +0.40.
     - serious
     - A five-transistor unity-gain buffer (8 µA) drives vcm from the divider, and unselected trim units park on vss.
     - Trim bench at tt, rows trim_monotonic and trim_step_spread: steps of −0.49, −0.47, −0.48 and −0.48 count a word, no reversal, 2.8 % from the mean, against −1.60 and +0.17 counts around word 16 before. A scratch run of the packet deck at ss_cold with nodes saved put vcm within 0.2 µV between the opening of p1e and of pout in both kinds of cycle (doc/failures/bias_vcm_impedance.rst has the buffer's own figures).
   * - 13
     - The leaves were written by scripts as grids of devices joined only by labels, so no reader could see the topology.
     - serious (maintainability)
     - Every leaf is drawn by hand in xschem with its symbol, repeated gates and the trim bit as slices, and tools/draw_*.py and tools/sheet.py are deleted.
     - netgen against the netlists of 52fde50 gave "Circuits match uniquely" with no property errors for all six leaves before any change (commits f89914b, d83c590, adacc8a and 823be57 name the verdict).
   * - 14
     - The pout to p1e interlock sensed poutb and left 49 ps at ff_hot.
     - minor
     - p1e waits for a slice that senses both gates of the pout switch, pout waits for both gates of p1, and the new order puts the strobe between pout and p1.
     - Clock bench, row clock_gap (at least 0.5 ns): 2.19 ns at tt, 2.93 at ss_cold and 1.68 at ff_hot (pout open to p2 release). The crossings are in doc/crossings.rst.
   * - 15
     - The wake row can't show that boost works: without boost ΔVBE is still within 0.33 µV at 10 µs at ss_cold.
     - minor
     - The wake bench prints VBE_H's error at 10 µs and takes boosted=0 to leave boost low.
     - Wake bench: VBE_H error 4.9 µV at ss_cold and 22.2 µV at ff_hot with boost. The crossings run the wake row with and without boost (doc/crossings.rst).

Findings during the repairs
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Fix
     - Covered by, result
   * - D4
     - Once pout opens first, the OTA output is no longer the integrator state at the strobe, and a bench that reads out there reads a value 1.3 to 1.5 times too large.
     - The comparator reads nint. The packet and system benches read nint, and the packet bench takes the state before each falling clock edge, while Cint is still in the loop.
     - tests/test_measure_packet.py (a known loop, errors of both signs, missing inputs).
   * - D5
     - The 0.5 µm φ2 transmission gates did not settle vbeh (0.8 V at ss and 0 °C, where both halves of a gate are weak) within the phase, which left the VBE packet 0.15 % short.
     - 1 to 2 µm gates with lvt nfets for every switch that passes vbeh or vbel.
     - Scratch runs of the packet deck at ss_cold: μ error at 0 °C fell from +3.9 to +1.3 counts with the wider gates.
   * - D6
     - The charge that the p1e switch leaves on inn at the end of φ1 is carried into Cint in φ2, and with a third of the pfet's channel area in the nfet it moved with both thresholds.
     - Equal channel area in both halves (0.84/0.35 µm) and half-size dummies on inn.
     - Scratch runs at ss_cold: drift 0.80 count without dummies, 0.61 with both halves at 0.42 µm, 0.32 with the dummies; packet bench as in finding 11.
   * - D7
     - Two more orderings of the clock generator were thin at ff_hot with the real load: p1 open to pout closing (0.48 ns) and strobe fall to pout fall (0.61 ns).
     - pout waits for a slice that senses both gates of p1.
     - Clock bench, as in finding 14.
   * - D8
     - The pnp cells of the core at a pitch of 7.0 µm broke KLayout's p+ implant spacing rule.
     - A pitch of 6.44 µm (doc/failures/core_pnp_implant_spacing.rst).
     - signoff run signoff/atitherm_core.toml: DRC zero in both decks, LVS matched.
   * - D9
     - In the 7 to 9 ns between pout closing and the plates closing at the start of φ2, the OTA's loop has a margin of 52.6° at ss_cold_rc_low and 52.4° at fs_cold, under 55°. With a 0.84 µm pout switch it was 55.2° at ss_cold.
     - The pout switch was widened to 1.26 µm (57.8° at ss_cold). The crossings are still short of 55°.
     - ota bench (pm_gap_deg, printed) and doc/crossings.rst; listed in signoff/pending as ota_gap_margin.
   * - D10
     - Both start synchroniser flops took the rising edge, and the sequencer on the gated clock had to capture a one-cycle request at the edge at which it fell, behind the delay of the clock gate. The synthesised netlist at transistor level never started at ff_hot, and the routed netlist met this hold path only through the balance of its clock tree.
     - The second synchroniser flop takes the falling edge, so the request is half a cycle from every edge of the gated clock (doc/failures/ctrl_gated_clock_race.rst). E0 moves one edge earlier.
     - Logic bench (failures = 0 in ``make logic``), flow bench (hold slack 0.176 ns slow and 0.153 ns fast in ``signoff sim signoff/atitherm.toml flow``), controller power deck counting right at tt, ss_cold and ff_hot (kit cells at transistor level, by hand).
   * - D11
     - ngspice's trapezoidal rule at coarse steps rings on lightly loaded outputs. On the converter it flips a comparator decision now and then (model bench), and on the kit cells it made a false pulse on rst_int and miscounted ones.
     - The model bench counts wrong decisions and leaves out the packets around them (doc/failures/model_trap_ringing.rst). The controller power deck integrates with Gear's method and checks its own count (doc/failures/ctrl_power_timestep.rst).
     - Model bench (wrong_decisions printed at both ends), measure.controller's count check.

   * - D12
     - A deck with A devices runs at trtol=1 in ngspice, whatever the deck sets, so the whole-circuit transient with the controller in d_cosim took twice the time points per microsecond of the model's converter transient. At its 2 ns largest step μ also came out 0.33 count in 1024 from a 0.2 ns run at 0 °C.
     - The system deck keeps trtol=1 and takes a 10 ns largest step, which was within 0.09 count in 1024 of the 0.2 ns run at tt and halved the time points (doc/failures/system_xspice_timestep.rst).
     - System bench in .ci/run on cb9ddf8: ones_error 0 at every corner, 405 to 418 s of transient CPU per corner. The refined count moved by +0.05 count in 200 at tt, and model_agreement stays in signoff/pending at 0.164 count.

Review of the second landing
----------------------------

The findings below come from a run of 5d8e392 on a clean clone, short macro transients at ff 1.71 V 105 °C, ss 1.71 V 0 °C, fs 1.71 V 0 °C and tt, loop-gain runs of the vcm buffer and the OTA, and mismatch samples of both. Each finding was shown by a run. Figures are from the schematic netlists with the extracted core, from ``signoff sim`` of the named bench, unless a scratch run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 16
     - The system bench read the integrator residue for its refined count at the strobe, after p1e had moved out's charge onto inn, so the reading was 1.46 to 1.68 times the state and the refined count was off by up to 0.39 count in 200 (model_agreement 0.164, 0.132 and 0.081 count at tt, ss_cold and ff_hot on cb9ddf8).
     - serious
     - measure/system.py reads the state 5 ns before the falling clock edge, while Cint is still in the loop, as the packet bench does. The agreement with the model's packet errors is a row of the project's own, model_agreement (at most 0.1 count in 200, every corner).
     - tests/test_measure_system.py, on a synthetic loop with the strobe-time jump and on a cut of a recorded tt transient (tests/cases/system_wave_tt.txt). System bench before the OTA changes: 0.010, 0.010 and 0.013 count at tt, ss_cold and ff_hot. Sign-off run of 1804f24, with both OTA changes: 0.036, 0.022 and 0.008 count, ones_error 0 at every corner.
   * - 17
     - The trim procedure accepted readings within ±30 counts, but the 32 words reach only −9.7 / +9.1 counts at tt. A reading of 500 returned word 31 and left 6.1 counts (4.4 °C), and 514 and 455 left about 20 counts, with no error.
     - moderate
     - ``pick_word`` rejects a reading whose predicted code at the chosen word lies more than half a step from the nominal code. The end-of-range test is now a failure case.
     - tests/test_trim.py: the end words still take the last readings in reach, readings one count beyond them fail in both directions, and the committed map refuses 500, 514 and 455. The model bench at tt (nominal) read 485 at 65 °C, trimmed with word 16 and kept 0.38 °C.
   * - 18
     - The trim step per word is 0.607 count at tt, 0.693 at ss and 0.524 at ff, while the procedure uses tt's.
     - minor
     - None. The model uses each corner's own trim capacitor, so its rows include the effect.
     - Model bench at every corner in .ci/run.
   * - 19
     - In the 7 to 9 ns between pout opening and the plates closing at the start of φ2, the OTA's margin was 52.4° at fs_cold and 52.6° at ss_cold_rc_low.
     - minor
     - A kit resistor of 6.93 kΩ (res_high_po_0p35) in series with the OTA's 600 fF load capacitor adds a zero near 38 MHz. It draws no current, and φ1 and φ2 gain 3 to 5° (doc/failures/ota_gap_margin_crossings.rst).
     - ota bench, row ota_gap_margin of the project's own (at least 55°). With the resistor alone: 84.6° at tt, 80.0° at ss_cold, 84.1° at ff_hot and at least 68.2° at the crossings. With the mirrors of finding 23 as well (c6b82b7): 96.6°, 98.6° and 89.9°, and at least 87.3° at the crossings (doc/crossings.rst). The packet bench at ss_cold on c6b82b7 gave packet_drift 0.150 count, against 0.249 on cb9ddf8.
   * - 20
     - The vcm buffer is a feedback amplifier, and no bench showed its stability.
     - serious (a requirement)
     - The buffer is drawn as its own slice, atitherm_bias_vcmbuf, with its inverting input on a pin, so that benches/vcmbuf.sp can break the loop there with its real load (Cvcm, the comparator, the OTA with the converter behind it) in φ1, φ2 with either decision and the gap. netgen matched the redrawn atitherm_bias with the old netlist uniquely and without property errors.
     - vcmbuf bench, row vcmbuf_phase_margin of the project's own (at least 55°): 87.4° at tt, 87.2° at ss_cold and 87.5° at ff_hot, at least 86.7° at the six crossings, with 4.6 to 7.5 MHz of bandwidth. tests/test_measure_vcmbuf.py.
   * - 21
     - CI did not print signoff/pending, so the log showed SIGNOFF PASS and not the open items, and the crossings configuration lay in signoff/, which CI skipped.
     - minor
     - .ci/run runs every configuration in signoff/ and then prints signoff/pending. The crossings configuration is crossings/crossings.toml, which ``make crossings`` runs.
     - .ci/run log.
   * - 22
     - In the drawn core the mirror unit that feeds QL lay half a pitch (10.7 µm) from the centroid of the eight units that feed QH.
     - minor
     - MPl sits at the centre of the row, with four QH units on each side, and the reference unit moves to the end of the row (doc/core_layout.rst).
     - ``signoff run signoff/atitherm_core.toml``: DRC zero in both decks, LVS matched, the layout fault caught, noise 46.5 µV at ff_hot.
   * - 23
     - ss_cold mismatch sample 14 read 1.64 °C after trim, with its VBE packet 4.1 mV short at 0 °C. The OTA's folded branch carried 0.60 µA at ss_cold on nominal devices and 0.39 µA on that sample, against 3 µA by design, so out was still slewing down at the end of φ2 and every packet that lowered out came out short. The folding sources and the tail lay in other width bins of the kit's models than their 2 µm references.
     - moderate
     - MP1 and MP2 are eight fingers of 2 µm, MP3 two and MN0 five, each with the finger width of its reference (doc/failures/ota_mirror_model_bin.rst). The OTA draws 20.7 µA in place of 15.9 µA.
     - Packet deck with the sample's header, by hand: drift 1.78 count before, 0.08 after. Model bench at ss_cold with 20 samples before the zero resistor was merged: sample 14 at 0.82 °C, the worst sample 5 at 1.30 °C from the quantised trim reading and the typical trim step. Sign-off run of 1804f24: sample 14 at 0.80 °C, the worst at ss_cold sample 20 at 1.004 °C (signoff/pending, mismatch_stretch_aim).
   * - R5
     - The sleep and power benches ran the controller's Yosys netlist, which has no clock tree, and the routed netlist without wire loads miscounted in the power deck.
     - minor
     - ``make ctrl`` builds the routed netlist with the stock flow and converts it with the ground and coupling capacitance of its SPEF. The flow leaves out dlygate4sd3_1, whose pfet_01v8_hvt of 0.42/0.5 µm leaks 0.16 to 0.79 µA in the kit's ss model (doc/failures/ctrl_hold_buffer_ss_leakage.rst).
     - Sleep bench at every corner (0.751 µA at ff_hot in the sign-off run of 1804f24, controller 0.351 µA) and the power deck through the system bench at every corner, counting right. The cause of the old miscount is not confirmed (signoff/pending, ctrl_routed_count_cause).

Findings during the second repairs
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Fix
     - Covered by, result
   * - D13
     - The wake bench's operating point at ss_cold failed gmin and source stepping and was found only by ngspice's transient fallback, because the diode nodes float in power-down and their state is set by femtoampere leakage.
     - Two nfet_01v8 clamps of W/L = 1/0.5 µm in the core hold vbeh and vbel at vss while enb is high, drawn right of CL (doc/failures/wake_operating_point.rst).
     - Wake bench at tt, ss_cold and ff_hot: the operating point converges without stepping, dvbe_error_uv 0.024, 0.036 and 0.063 µV. ``signoff run signoff/atitherm_core.toml``: LVS matched with the clamps.
   * - D14
     - The packet and trim benches integrate with the trapezoidal rule at 2 ns and took the packets after a wrong decision into their steps. The trim bench's spread at tt read 12.8 % with one such packet in it.
     - Both benches count decisions against the state and leave out the packets outside the range of a loop that decides right, as the model bench does (measure/packet.py).
     - tests/test_measure_packet.py. Packet bench at ss_cold: two wrong decisions and four packets left out at 105 °C, drift 0.276 count. Trim bench at tt: one wrong decision at word 16, spread 2.1 %.
   * - D15
     - The OTA's margin measurement passed a loop gain with a flipped sign (over 180°) and read only the first unity crossing.
     - A flipped sign and a second crossing now fail the measurement.
     - tests/test_measure_ota.py.
   * - D16
     - The OTA's φ2 loop bandwidth is under the 4 MHz of the plan at ff_hot_low_supply, sf_hot and fs_hot (3.22, 3.77 and 3.76 MHz with the zero resistor alone, 3.43, 3.91 and 3.95 MHz on c6b82b7).
     - None. A 480 ns phase still holds more than 9 time constants (signoff/pending, ota_phase2_bandwidth).
     - ota bench at the crossings (ugf_phase2v_mhz).

Review of the ratio mode plan
-----------------------------

A reviewer read the plan of the ratio mode and worked its cases by hand calculation, and the plan was fixed before the work (shared/architecture.md, section Ratio mode). The results below are from the sign-off run of .ci/run on a clean clone of 88c9ca0 (the same figures as the run of 58c099f), schematic netlists with the extracted core for the benches and the model on their block values, unless a scratch run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 24
     - No row judged the ratio mode. A slip that leaves one of its three ΔVBE units parked reads 27 °C as −42.8 °C, and two spare units left in read 65 °C as 155.8 °C, while every locked row, judged in the classic mode, passes.
     - serious
     - Rows of the project's own in the ratio mode with the specification's limits and the classic trim word: ratio_trimmed_error (nominal, at most 1.0 °C), ratio_trimmed_error_mismatch (20 samples at each corner, at most 2.5 °C), ratio_resolution (0.2 °C), ratio_ones_typical (system bench in the ratio mode at tt, ±2) and ratio_packet_drift (0.5 count). A planted fault, tests/faults/sc_ratio_unit_parked.patch, wires CDR2's bottom plate to the parked node.
     - Sign-off run: ratio_trimmed_error 0.28, 0.53 and 0.40 °C at tt, ss_cold and ff_hot; mismatch 0.26 to 0.87 °C (ss_cold sample 14); resolution 0.104 °C at every corner; ones 88 against 87 of the model at tt (refined 87.474 against 87.444 with the ratio packet errors); packet drift 0.13, 0.27 and 0.13 count. The planted fault fails ratio_trimmed_error in the run's fault stage, at 73.2 to 73.8 °C over the three corners; on a patched scratch clone at tt (``signoff sim ... model --corner tt --samples 0``) it read 73.7 °C while the classic trimmed error stayed 0.47 °C.
   * - 25
     - Nothing held, reported or defaulted the mode. A ratio pin straight into the macro could change during a conversion, a code read with the other mode's map is 44 °C off, the codes of the two modes overlap, and an unconnected pin floats.
     - serious
     - The controller samples ratio at E0 into a flop that reset clears, drives the macro's ratio pin from it and brings it out as mode beside code (doc/controller.rst). ``read_temperature`` and ``pick_word`` take code and mode; a trim reading made in the ratio mode fails.
     - Logic bench (tb/atitherm_ctrl_tb.sv: ratio changed while busy at E5, E600 and E1034, ratio high through a power-up reset, mode beside code in both modes, back-to-back conversions, reset in the ratio mode) with no failure, and the reset test with ratio among its inputs with no unknown output. tests/test_firmware_map.py (known answer, swapped mode, garbled modes) and tests/test_trim.py (ratio reading, garbled mode, the classic word in the ratio mode). The ratio system run checks that mode stays high at every counted edge. Flow: 203 cells, slack 0.538 and 0.178 ns, no violation.
   * - 26
     - Numbers of the plan: the bit-1 step, the slope, the figure of merit and the offset of the classic cubic read on an error-free ratio loop.
     - minor
     - Corrected in the plan.
     - Model bench at tt: μr 0.375 to 0.673 and 2.90 counts per °C (ss_cold 2.91, ff_hot 2.90). Packet bench at ss_cold: the ratio bit-1 step 168.3 mV at 0 °C and 69.5 mV at 105 °C. Figure of merit at tt from the datasheet's modes table: 4.36 nJ·K² classic and 1.10 nJ·K² ratio at 102.2 nJ a conversion. The error-free ratio loop read through the classic cubic at word 16: −0.24 °C at 0 °C and −0.05 °C at 105 °C on the block values of a model run at tt of 52b46ad (doc/model.rst).

Findings while building the ratio mode
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Fix
     - Covered by, result
   * - D17
     - The models configuration took 40 minutes on 8 cores in the run of 58c099f, against an aim of 30. The ratio balance doubles the model bench's converter transient in each of its 63 runs and adds transients to the packet and clock benches and a whole-circuit run at tt.
     - Two larger time steps in the converter deck moved its μ error by 0.15 to 0.25 count and were rejected; the own rows of the longest runs come first, and the ratio system run leaves out the controller's power deck (doc/failures/ci_models_time.rst).
     - Sign-off run of 88c9ca0 with both changes: 2260 s for the rows and 261 s for the faults, 42 minutes, on a machine whose nominal model runs took 27 to 38 % more CPU than in the run of 58c099f, with the same figures. The run of fd5b073, with the same figures, took 37.5 minutes. The aim stays open (signoff/pending, ci_models_minutes).
   * - D18
     - trim_step_spread rose from 6.3 % in the sign-off run of 1804f24 to 9.9 % with the ratio gating, and the worst classic mismatch sample after trim from 1.004 to 1.041 °C (ss_cold sample 20). The nominal classic packet errors moved by up to 0.03 count of 1024.
     - None. Both rows stay met; the cause of the rise was not traced.
     - Trim bench at tt and model bench in the sign-off run (signoff/pending, mismatch_stretch_aim).

Review of the third landing
---------------------------

A reviewer ran the landed circuit of 1892080 on a clean clone and read the netlists of the
ratio gating, the vcm buffer, the OTA's series resistor, the core's clamps and the mode flop,
with short macro transients at tt and at ff 1.71 V 105 °C (at 2 ns and 0.5 ns) and the
crossings' packet and ota benches. Findings 38 to 41 are repairs. The results below name
their runs; scratch runs were made outside CI on the netlists named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - 38
     - At the trim bench's 2 ns step a one-word step of about 0.5 count is known only to ±15 to 20 % over 20 packets, so trim_step_spread could not tell the ratio gating's effect from the bench's resolution, and the rise of the worst classic mismatch sample from 1.004 to 1.041 °C was not traced (D18).
     - moderate
     - The trim sweep runs words 0, 14, 16, 18 and 31, so every step spans two words or more and 14 to 16 still holds the carry into bit 4. The 2 ns step's error against 0.5 ns was measured on the model's packet errors once per corner and is carried as their uncertainty (doc/model.rst, Time step).
     - Packet errors at 0.5 ns less 2 ns: up to 0.20 mV (classic) and 0.14 mV (ratio) at tt, 0.08 and 0.02 mV at ss_cold, 0.08 and 0.11 mV at ff_hot (scratch copies of the model bench). ss_cold sample 20, the worst classic sample, at 0.5 ns: 1.026 °C on the converter of 1804f24 and 1.041 °C on that of fd5b073, with the same front end, OTA gain and capacitors. Its hot ΔVBE packet differs by 0.15 mV between the two. The devices that differ between the two netlists are the converter's switches, and the ratio gating's added switches change which mismatch draw each switch gets; the review found the nominal converters within 0.004 count at 0.5 ns. So the rise of the sample comes from the converter's switch mismatch in that sample and not from the step, and the trim spread's rise is the bench's resolution. Both rows stay met.
   * - 39
     - The classic packet drift at ff 1.71 V 105 °C was 0.406 count of 0.5, and the ratio balance had never run at a crossing.
     - moderate
     - crossings/crossings.toml has a ratio_packet_drift row; the crossings were run again on the drawn converter (doc/crossings.rst).
     - make crossings on b298a1a with the drawn converter, OTA and comparator (doc/crossings.rst): the classic drift is 0.562 count at ff_hot_low_supply and 0.606 at fs_cold and fs_hot, and the ratio drift 0.696 at ff_hot_low_supply, over the 0.5 limit, which is the tightest case; both stay open in signoff/pending with the drift rows of the corners. The φ2 tail was not shortened, since its time constant is set by Iu and Cout.
   * - 40
     - The OTA's MN5 carried −7.5 / −15 / +4 % of its 1 µA and the vcm buffer's tail +17 / +23 / +12 % of its 8 µA at tt / ss_cold / ff_hot, because each sits in another width bin of the kit's models than its reference.
     - minor
     - The OTA's tail reference is two separate 1 µm devices and its tail MN0 ten 1 µm fingers (a 2 µm reference with nf = 2 still left MN5 at −3.8 % at ss_cold, because the corner models shift a device by its whole width). The vcm buffer's tail is eight fingers of 2 µm.
     - doc/failures/ota_mirror_model_bin.rst, operating points on the schematic: MN5 1.007 / 0.990 / 1.019 µA and the vcm buffer's tail 7.91 / 7.99 / 7.83 µA at tt / ss_cold / ff_hot.
   * - 41
     - The mode flop holds high after a ratio conversion, so the macro sleeps in the ratio state, which no run covered.
     - minor
     - The sleep bench drives the macro's balance pin low for five cycles and then high for five, and judges the worse of the two.
     - sleep bench, idd_macro_classic_ua and idd_macro_ratio_ua at every corner (README, results).

Findings while drawing the converter
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Fix
     - Covered by, result
   * - D19
     - On the first drawn converter the packet drift at tt was 1.59 counts (classic) and 2.52 (ratio) against 0.16 and 0.12 on the schematic. The couplings from out to nint (2.8 fF) and to inn (2.0 fF) leak a share of the integrator state in every cycle, and couplings among the plates, diode nodes and switch terminals load the diode nodes.
     - out leaves the integrator switches downwards to its own track, the p1e and pout switches share one out stub with bare terminals, the diode nodes take the top of the track channel at twice the pitch (doc/failures/sc_extracted_packet_drift.rst, four recorded steps).
     - Packet bench at tt on the drawn converter: drift 0.471 and 0.513 counts, with 0.29 fF from out to nint and 0.20 fF from out to inn. The rows at every corner are in the README's results.
   * - D20
     - The capacitor reading sorted the converter's MIMs by instance name, which the extraction renumbers, so the packet, model and system benches would stop on the drawn converter.
     - Roles follow the bottom-plate net, shorted dummies are left out, and a MIM on an unknown net fails (doc/failures/sc_extracted_capacitor_roles.rst).
     - tests/test_measure_packet.py, with an extracted netlist in tests/cases/sc_extracted_mims.spice.
   * - D21
     - The first converter array missed its own ratio row by an order of magnitude (−1.22 % for the five units), and its MIM spacing broke capm.11 in 1130 places.
     - Dummies around the array, an inn strap in every inner row gap, no bottom-plate tap facing the next unit, the integrator segments at the end of the row, pitches of 13 µm and 4 µm (doc/failures/sc_ratio_coupling.rst, doc/failures/sc_mim_spacing.rst).
     - signoff run signoff/atitherm_sc.toml: SIGNOFF PASS, five units −0.009 % and three units −0.008 % at tt, against ±0.1 %; the planted layout fault (a trim unit's bottom plate on its neighbour's net) fails LVS.
   * - D22
     - The first comparator layout put the strobe next to outn and bit next to outp, and on the extraction every positive decision at tt came out as 0.
     - vdda and vss shield tracks on either side of the outn and outp pair (doc/failures/comp_layout_coupling.rst).
     - signoff run signoff/atitherm_comp.toml: SIGNOFF PASS, no wrong decision for ±0.5 mV at any corner.
   * - D23
     - A parent's netlist kept an old copy of a changed slice, because the Makefile remade each netlist from its own schematic only.
     - Every netlist depends on every schematic (doc/failures/make_slice_netlist.rst).
     - make netlists after a change of atitherm_bias_vcmbuf.sch.
   * - D24
     - The comparator bench's switch left the held input 0.22 to 0.79 mV from vcm at the outer corners in place of 0.5 mV.
     - A first run at a level of zero finds the switch's own offset, and the source is moved by it.
     - comp bench: held input 0.495 to 0.508 mV at every corner.
   * - D25
     - With six packets a balance, the leak fit of the model bench found a packet type only once in 5 of the 60 mismatch runs of the CI run of e0c6b10 and stopped them, so trimmed_error_mismatch was not measured, and the planted fault sc_ratio_unit_parked stopped the same way instead of failing its row.
     - One leak is fitted to the packets of both balances at each temperature, which share Cint and the OTA; the fit needs both types in each balance and one type from different states.
     - tests/test_model_measure.py (known leak over two balances, a balance with one type). By hand on the CI run's headers and netlists: tt sample 5 and ff_hot samples 5, 10, 17 and 18 completed (0.468 to 0.954 °C), and the planted fault read ratio_trimmed_error 73.6 °C at tt.
   * - D26
     - The datasheet credited the characteristics of e0c6b10 to the passing run of 88c9ca0, and left unsaid that the modes table is from 88c9ca0 on the schematic converter.
     - The sentence introducing each table names its run.
     - doc/datasheet.rst, read against the README's Results.
