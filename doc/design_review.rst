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
     - Known-answer tests of the model's cycle-by-cycle count (tests/test_model_loop.py, passed). The trimmed-error rows need the model bench, which is pending.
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
     - Trim procedure tests; the trim procedure is pending.
   * - 8
     - Resolution taken as the spread of repeated conversions reads about zero.
     - minor
     - Resolution is the rms error about a smooth fit over a fine temperature sweep, with noise.
     - Resolution row on the model bench, pending.
   * - 9
     - active_uw from the system bench misses the controller, which runs as RTL.
     - minor
     - The controller's vccd current is added once it has a netlist.
     - active_power row; the figure is the macro and the bench reference only until then (71.2 µW at tt, schematic, including the 1 µA bench reference).
   * - 10
     - The whole-circuit transient may take 10 to 20 minutes per corner.
     - minor
     - Only the nodes that the figures need are saved; no fault runs on the system bench.
     - CPU time per corner in the README (495 s of CPU at tt for the transistor run).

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
     - Not fixed yet. The model has no term for the charge that the switches leave on Cint, and the trimmed-error rows that would show its effect over temperature need the model bench.
     - The sign-off run of .ci/run (schematic against model) puts the refined count 0.54, 0.96 and 0.90 count in 200 above the model at tt, ss_cold and ff_hot, a shift of μ of 0.3 to 0.5 %, which is the size of effect the case describes. The case held and stays on the pending list.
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
     - A check in the logic bench, which is pending.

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
     - Trimmed-error rows, pending with the model bench.
   * - D2
     - The StrongARM's kickback decides inputs within about 3 mV of the threshold when the source impedances on its two inputs differ. In a first-order loop a wrong decision only moves the integrator state, so the count is not biased, but it is an error the model does not carry.
     - Equal buffers on both latch nodes and a 1 pF MIM on vcm.
     - System bench: the count agrees with the model within 1 at tt.
   * - D3
     - The pin buffers of the macro leaked 1.3 µA at ff and 105 °C with minimum-length devices.
     - 0.5 µm channels in every pin buffer.
     - Sleep bench at ff_hot, 0.38 µA for the whole macro (see doc/failures/macro_buffer_leakage.rst).
