# atitherm

atitherm is a duty-cycled BJT thermal sensor hard macro for the hotspots of a many-core processor, on SKY130. A pnp_05v5 pair biased 1:8 by a cascoded high-overdrive PMOS mirror gives VBE and ΔVBE, and a first-order charge-balancing switched-capacitor converter counts how often VBE must be subtracted to balance α·ΔVBE over 1024 cycles of a 1 MHz clock. The ones count N1 gives μ = N1/1024 = αΔVBE/(VBE + αΔVBE), which firmware maps to degrees. A second balance, selected by the ratio pin at the start of a conversion and reported on mode beside the code, moves three of the five ΔVBE units in every cycle, so μr = 3ΔVBE/VBE and the slope doubles at the same energy. A SystemVerilog controller wakes the macro, waits 10 cycles, resets the integrator, counts 1024 decisions and powers the macro down, so a conversion takes 1036 cycles. The target is ±2.5 °C after a one-point trim at 65 °C from 0 to 105 °C, a 10 µs wake and at most 2 µA in power-down.

The reference manual of the macro, with its pins, conversion sequence, trim procedure, electrical characteristics and curves, is doc/datasheet.rst.

```
 ibias ──► bias ──► core ──vbeh,vbel──► sc ──► ota ──► comp ──► bit ──► ctrl ──► code, done
            ▲                              ▲              │      ▲           │
            en                        clkgen ◄── clk ─────┴──────┼───────────┤
                                           ▲                     └─ bit      en, boost, rst_int
```

## Blocks

| Cell | Source | Configuration | Area | Contents |
|---|---|---|---|---|
| atitherm_core | cells/atitherm_core.sch, layout/atitherm_core.tcl | signoff/atitherm_core.toml | 19 476 µm² | 3×3 pnp_05v5_W3p40L3p40 array (QH centre at 16 µA, QL ring of eight at 2 µA), pfet_01v8 mirror units with a reference unit, pfet_01v8_lvt cascodes, a 2 pF MIM on each diode node, clamps that hold the diode nodes at vss in power-down (doc/core_layout.rst) |
| atitherm_sc | cells/atitherm_sc.sch, slice atitherm_sc_trimbit, layout/atitherm_sc.tcl | signoff/atitherm_sc.toml | 56 384 µm² | Cu = 200 fF, α·Cu = 1 pF, 5-bit trim array of 1 × 1 µm MIM units, Cint = 600 fF, transmission-gate switches, correlated double sampling, integrator reset; nint brought out to the comparator; in the ratio balance three of the five ΔVBE units (CDR0 to CDR2) move in every cycle and the other two park on vss (doc/sc_layout.rst) |
| atitherm_ota | cells/atitherm_ota.sch, layout/atitherm_ota.tcl | signoff/atitherm_ota.toml | 23 915 µm² | single-ended folded-cascode OTA with an NMOS input pair in common centroid (doc/ota_layout.rst) |
| atitherm_comp | cells/atitherm_comp.sch, layout/atitherm_comp.tcl | signoff/atitherm_comp.toml | 1 793 µm² | StrongARM comparator with an SR latch, drawn mirror-symmetric (doc/comp_layout.rst) |
| atitherm_bias | cells/atitherm_bias.sch, slice atitherm_bias_vcmbuf | schematic only | | ibias reference diode, vpm and vcasp sinks with a fivefold boost, OTA bias current, vcm divider with a unity-gain buffer, power-down switches |
| atitherm_clkgen | cells/atitherm_clkgen.sch, slices atitherm_clkgen_* | schematic only | | non-overlapping φ1 and φ2 with early phases, decision gating in φ2, comparator strobe, enable gating, interlocks on the switch gates |
| atitherm_macro | spice/atitherm_macro.spice | | | the six leaves and the buffers of the digital pins |
| atitherm_ctrl | rtl/atitherm_ctrl.sv | | | sequencer, ones counter, mode flop that holds the balance sampled at the start of a conversion, idle clock gate (sky130_fd_sc_hd__dlclkp_1); see doc/controller.rst |

The leaves are xschem schematics drawn by hand, netlisted by `make netlists` into build/cells. The core, the converter, the OTA and the comparator are drawn by short Magic scripts, which `make layout` runs into build/layout; the areas above are signoff's figures from the LVS of each leaf's own configuration. `make ctrl` takes the controller through the stock OpenROAD flow into build/ctrl/flow and writes the routed netlist of kit cells at transistor level, with the wire capacitance of its SPEF, into build/ctrl for the sleep and power benches (doc/controller.rst). The error-and-noise model, the trim procedure (model/trim.py) and the firmware map (model/firmware_map.py, written by model/fit_map.py) are in model/, and the measurements that the benches print are in measure/.

In each cycle the converter samples every capacitor set in φ1 and moves the bottom plates that the decision selects in φ2. At the falling clock edge pout opens first, so Cint holds the integrator state while the plates are still driven. p1e closes right after it, the φ2 switches open, the comparator reads nint, Cint's own plate, and only then does p1 close. doc/failures/sc_switch_charge.rst gives the reasons for this order.

## Getting started

On a fresh machine of the chip kind, the first command sets up and runs the main job, the whole circuit on transistors at the typical corner, and the second sets up and runs the tests:

    sh tools/setup.sh && make system
    sh tools/setup.sh && make tests

`make` builds the cell netlists, the layouts of the drawn leaves and the controller for d_cosim. The project needs `signoff`, the sign-off command of this machine, to run its benches and judge them against the specification's limits: `signoff run signoff/atitherm.toml` runs every bench at every corner, `signoff run signoff/atitherm_core.toml`, `signoff/atitherm_sc.toml`, `signoff/atitherm_ota.toml` and `signoff/atitherm_comp.toml` sign off each drawn leaf on its own (DRC, LVS, extraction and one row on the block alone), and `signoff sim signoff/atitherm.toml BENCH --corner tt` runs one bench. Only a verdict of SIGNOFF PASS is signed off. Until then open items are listed in signoff/pending, which .ci/run prints after the sign-off runs. `make crossings` runs crossings/crossings.toml once, outside CI, and its figures are recorded in doc/crossings.rst.

## Benches

| Bench | Source | What it runs |
|---|---|---|
| wake | benches/wake.sp | core and bias from power-down, ΔVBE and VBE_H 10 µs after enable against their values at 100 µs |
| frontend | benches/frontend.sp | .noise on each diode node from 1 kHz to 1 GHz, and the response of the diode nodes to a current into vpm |
| match | benches/match.sp | mirror-ratio error over fixed-seed mismatch samples |
| ota | benches/ota.sp | loop gain of the OTA with its switched-capacitor load in φ1, φ2 and the gap before φ2 |
| sleep | benches/sleep.sp | the macro in power-down with the bench clock running, supply current from a transient |
| packet | benches/packet.sp | the macro without the controller for 40 cycles after the integrator reset at 0 °C and 105 °C, the step of each packet type and the μ error against an unloaded front end and the netlist's capacitors |
| trim | benches/trim.sp | the same run at trim words 0, 15, 16, 17 and 31, the μ step per word |
| vcmbuf | benches/vcmbuf.sp | loop gain of the vcm buffer, broken at its inverting input, with Cvcm, the comparator and the OTA and converter behind it, in φ1, φ2 with either decision and the gap |
| clock | benches/clock.sp | the clock generator in the running macro, the least margin of each ordering of the switch gates |
| system | benches/system.py | the whole macro on transistors with the controller as RTL through d_cosim on Icarus, 200 decisions after the integrator reset, against the loop model on the same corner's front-end operating point and capacitor values, and against the model with the packet errors of its own short converter transient; active power adds the controller's vccd power from its kit-cell netlist (benches/controller_power.sp) |
| system_ratio | benches/system.py --ratio | the same run in the ratio balance, with the controller's mode flop driving the macro's ratio pin, against the model of that balance; judged at tt alone |
| model | benches/model.py | the front end over 0 to 105 °C, the OTA's gain, the capacitors, .noise of the diode nodes and a short converter transient at 0 °C and 105 °C for the packet errors, then the error-and-noise model (model/), the one-point trim at 65 °C and the firmware map over a 0.05 °C sweep (doc/model.rst) |
| logic | benches/logic.py | the controller's self-checking testbench and reset test in Icarus (tb/) |
| flow | flow/run.py | the controller through the stock OpenROAD flow on sky130hd, routed, and timed at the slow and fast corners with a 5 % derate |
| core | benches/core.sp | the extracted core alone with bench bias, noise on the QH diode node (signoff/atitherm_core.toml) |
| sc | benches/sc.sp | the extracted converter alone with bench sources on every pin, the charge of the five ΔVBE units and of the three ratio units against the VBE unit at two steps each (signoff/atitherm_sc.toml) |
| ota_loop | benches/ota_loop.sp | the extracted OTA alone, loop gain with kit capacitors for its switched-capacitor load in φ1, φ2 and the gap (signoff/atitherm_ota.toml) |
| comp | benches/comp.sp | the extracted comparator alone, ten alternating decisions for ±0.5 mV with its input floating on a 600 fF kit capacitor (signoff/atitherm_comp.toml) |

The packet_drift, trim_monotonic, trim_step_spread, clock_gap, ota_gap_margin, vcmbuf_phase_margin and model_agreement rows are the project's own and are not locked. They use the specification's limits where it gives one. So are the five rows of the ratio balance (ratio_trimmed_error, ratio_trimmed_error_mismatch, ratio_resolution, ratio_ones_typical and ratio_packet_drift), which take the specification's limits of the trimmed error, its stretch limit of 1.0 °C for nominal devices, resolution, the ones count at tt and the packet drift, with the trim word found in the classic balance.

## Results

The table below is spec/table.md of `signoff run signoff/atitherm.toml` in .ci/run on a clean clone of commit e0c6b10 on 2026-12-24, with an empty HOME. Every macro bench (wake, frontend, match, ota, vcmbuf, sleep, clock, packet, trim, system and system_ratio) simulates the core, the converter, the OTA and the comparator from their extracted layouts (capacitance only) and the bias, the vcm buffer and the clock generator from their schematics; signoff labels every such row "met on the schematic" because two leaves are still schematics. The model rows are model figures on block values from those same netlists. The logic rows are RTL simulations in Icarus, and the flow rows come from the routed controller. The rows from "ratio balance:" on and the design checks after them are the project's own.

That run ended SIGNOFF FAIL, and .ci/run stopped there, before the leaf configurations:

- 5 of the 60 mismatch runs of the model bench (tt sample 5, ff_hot samples 5, 10, 17 and 18) stopped in the fit of the leak, which with six packets a balance can find a packet type only once, so trimmed_error_mismatch and ratio_trimmed_error_mismatch were not measured. The same error kept the planted fault sc_ratio_unit_parked from failing its row. Commit abd02d9 fits one leak to both balances' packets; with it the five runs completed by hand on the CI run's own headers and netlists (trimmed error 0.468 °C at tt sample 5 and 0.670, 0.880, 0.927 and 0.954 °C at ff_hot samples 10, 5, 17 and 18, ratio balance 0.34 to 0.72 °C), and the planted fault read ratio_trimmed_error 73.6 °C at tt. .ci/run was not run again on abd02d9 in this session.
- packet_drift and ratio_packet_drift are missed on the extracted converter, OTA and comparator at tt (0.643 and 0.681 count against 0.5) and stand in signoff/pending with their attempts (doc/failures/sc_extracted_packet_drift.rst).

The leaf configurations were run one by one with `signoff run` on the same layouts: atitherm_core, atitherm_ota and atitherm_comp on e0c6b10 and atitherm_sc on the converter branch before its merge, with the same layout, all SIGNOFF PASS (README, Blocks, and each layout document).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ΔVBE 10 µs after enable against its final value, core and bias from power-down (transistors) | at most 20 | 0.063693 | uV | ff_hot | 0.023664 | 0.063693 | met on the schematic |
| largest error from 0 to 105 °C after the one-point trim at 65 °C (model, nominal devices) | at most 2.5 | 0.72955 | degC | ss_cold | 0.51952 | 0.72955 | met on the schematic |
| largest error from 0 to 105 °C after the one-point trim at 65 °C (model, mismatch samples) | at most 2.5 |  | degC |  |  |  | not measured |
| integrated noise on the QH diode node, 1 kHz to 1 GHz (transistors, an estimate from .noise) | at most 60 | 46.308 | uV | ff_hot | 34.032 | 46.308 | met on the schematic |
| integrated noise on the QL diode node, 1 kHz to 1 GHz (transistors, an estimate from .noise) | at most 60 | 44.31 | uV | ff_hot | 33.034 | 44.31 | met on the schematic |
| mirror-ratio error before trim, mean ± 3σ (transistors, mismatch run) | at least -1, at most 1 | 0.66967 | % | tt, 3sigma of 30 samples | -0.61108 | 0.66967 | met on the schematic |
| average supply power while converting (transistors) | at most 180 | 96.759 | uW | tt | 96.759 | 96.759 | met on the schematic |
| supply current in power-down at 105 °C, bench reference excluded (transistors) | at most 2 | 0.77453 | uA | ff_hot temp=105 | 0.27385 | 0.77453 | met on the schematic |
| ones in 200 decisions of the whole circuit against the model (transistors and model) | at most 2 | 0 | count | tt | 0 | 0 | met on the schematic |
| ones in 200 decisions of the whole circuit against the model (transistors and model) | at most 3 | 0 | count | tt | 0 | 0 | met on the schematic |
| OTA loop-gain phase margin with its switched-capacitor load, worse of the two phases (transistors) | at least 55 | 75.629 | deg | ss_cold | 75.629 | 79.416 | met |
| rise of the mirror-gate to diode-node response above its low-frequency value, from the Cgd zero (transistors) | at most 1 | 0 | dB | tt | 0 | 0 | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 | 0 | count | tt | 0 | 0 | met |
| outputs that are unknown after reset in Icarus | at most 0 | 0 | count | tt | 0 | 0 | met |
| worst setup or hold slack of the routed controller at the slow corner with a 5% derate | at least 0 | 0.5379 | ns | tt | 0.5379 | 0.5379 | met |
| worst setup or hold slack of the routed controller at the fast corner with a 5% derate | at least 0 | 0.1778 | ns | tt | 0.1778 | 0.1778 | met |
| routing DRC violations of the controller after detailed routing | at most 0 | 0 | count | tt | 0 | 0 | met |
| rms error of single conversions about a smooth fit over a fine temperature sweep, quantisation and noise included (model) | at most 0.2 | 0.20664 | degC | ss_cold | 0.20636 | 0.20664 | missed on the schematic (stretch) |
| largest error from 0 to 105 °C after trim (model) | at most 1 | 0.72955 | degC | ss_cold | 0.51952 | 0.72955 | met on the schematic (stretch) |
| ratio balance: ones in 200 decisions of the whole circuit against the model, with the refined count printed beside it (transistors and model) | at most 2 | 1 | count | tt | 1 | 1 | met on the schematic |
| ratio balance: change of the converter's μ error from 0 °C to 105 °C at the corner's process and supply, in counts of 1024, against the unloaded front end and the netlist's capacitor ratio (transistors) | at most 0.5 | 0.68133 | count | tt | 0.025627 | 0.68133 | missed on the schematic |
| ratio balance: largest error from 0 to 105 °C with the word of the one-point trim at 65 °C in the classic balance (model, nominal devices) | at most 1 | 0.60581 | degC | ss_cold | 0.39493 | 0.60581 | met on the schematic |
| ratio balance: largest error from 0 to 105 °C with the word of the one-point trim at 65 °C in the classic balance (model, mismatch samples) | at most 2.5 |  | degC |  |  |  | not measured |
| ratio balance: rms error of single conversions about a smooth fit over a fine temperature sweep, quantisation and noise included (model) | at most 0.2 | 0.10383 | degC | tt | 0.10347 | 0.10383 | met on the schematic |
| least time between the clock phases in the running macro, each switch taken as open or closed at half supply on both of its gates (transistors) | at least 0.5 | 1.782 | ns | ff_hot | 1.782 | 3.058 | met on the schematic |
| trim steps against the sense of the sweep over words 0, 14, 16, 18 and 31 (transistors) | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| largest departure of a trim step per word from the mean step of the sweep, every step spanning two words or more (transistors) | at most 30 | 8.2335 | % | tt | 8.2335 | 8.2335 | met on the schematic |
| change of the converter's μ error from 0 °C to 105 °C at the corner's process and supply, in counts of 1024, against the unloaded front end and the netlist's capacitor ratio (transistors) | at most 0.5 | 0.64337 | count | tt | 0.43282 | 0.64337 | missed on the schematic |
| whole circuit's ones count over 200 decisions, refined by the integrator state before the falling clock edges that open and close the count, against the model with the packet errors of the corner's converter transient (transistors against model) | at most 0.1 | 0.039911 | count | ss_cold | 0.037541 | 0.039911 | met on the schematic |
| OTA loop-gain phase margin in the non-overlap gap before phase 2, with pout closed and the bottom plates floating (transistors) | at least 55 | 80.168 | deg | ff_hot | 80.168 | 83.889 | met |
| vcm buffer loop-gain phase margin with Cvcm, the comparator, the OTA and the converter as loads, worst of phase 1, phase 2 and the gap (transistors) | at least 55 | 87.322 | deg | ss_cold | 87.322 | 87.457 | met on the schematic |

### Rows moved by the extraction

The rows whose worst figure moved by more than a tenth of its margin from the sign-off run of 88c9ca0 (every leaf but the core on its schematic) to the run above. Between the two runs the OTA's and the vcm buffer's mirrors also moved to their references' width bins and the model's converter deck went to six packets a balance, so the model rows carry that change as well.

| Row | 88c9ca0, schematic converter | e0c6b10, extracted converter | Margin before |
|---|---|---|---|
| OTA phase margin, worse of the two phases | 79.383 deg (ss_cold) | 75.629 deg (ss_cold) | 24.4 deg |
| OTA phase margin in the gap before φ2 | 89.848 deg (ff_hot) | 80.168 deg (ff_hot) | 34.8 deg |
| packet drift, classic | 0.18185 count (ss_cold) | 0.64337 count (tt), missed | 0.318 count |
| packet drift, ratio | 0.2744 count (ss_cold) | 0.68133 count (tt), missed | 0.226 count |
| largest error after trim (stretch) | 0.67955 degC (ss_cold) | 0.72955 degC (ss_cold) | 0.320 degC |
| ratio balance: largest error after trim, nominal | 0.53092 degC (ss_cold) | 0.60581 degC (ss_cold) | 0.469 degC |

The OTA's margins fall with the wiring of its single-row layout (doc/ota_layout.rst), and the packet drift rises with the couplings of the drawn converter (doc/sc_layout.rst). On the same commit the packet bench at tt read 0.155 and 0.121 count with the converter on its schematic and 0.471 and 0.513 with the converter alone extracted.

### Figures per corner

From the same run:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| wake.dvbe_error_uv (µV) | 0.024 | 0.036 | 0.064 |
| ota.phase_margin_deg / pm_gap_deg | 79.4 / 83.9 | 75.6 / 83.0 | 78.5 / 80.2 |
| vcmbuf.phase_margin_deg | 87.4 | 87.3 | 87.5 |
| sleep.idd_ua at 105 °C, macro and routed controller, worse balance (µA) | 0.346 | 0.274 | 0.775 |
| packet.mu_drift_counts / ratio_mu_drift_counts | 0.643 / 0.681 | 0.477 / 0.026 | 0.433 / 0.497 |
| system.ones / ones_model | 84 / 84 | 77 / 77 | 106 / 106 |
| system.ones_fine_error_packet_model (count in 200) | 0.038 | 0.040 | 0.039 |
| system.active_uw, macro and routed controller (µW) | 96.76 | 90.27 | 105.19 |
| system_ratio.ones / ones_model, refined 87.559 / 87.408 | 88 / 87 | | |
| trim.step_spread_pct, steps of two words or more | 8.2 | | |
| clock.gap_min_ns | | | 1.78 |

### CPU time

`signoff run signoff/atitherm.toml` took 3242 s for its rows and 396 s for its faults, about 61 minutes on 8 cores, and its first 15 minutes shared the cores with a crossings run, so the aim of 30 minutes stays open (signoff/pending, ci_models_minutes; doc/failures/ci_models_time.rst). The model runs took 114 to 279 s each, the packet bench 880 to 911 s, the clock bench 656 to 933 s, the trim bench 594 s and the sleep bench 301 to 336 s, by their run folders' file times. The extractions slow every macro transient, and the converter deck of both balances takes 40 % less CPU than the two decks it replaced (75 s against 124 s at tt, nominal). .ci/run prints the time of each configuration.

## Versions

`make versions` (tools/versions.sh) prints the kit and tool versions, and .ci/run prints them
ahead of every sign-off run. The results below were made with these:

| Kit or tool | Version |
|---|---|
| sky130A | open_pdks 1.0.493 (commit 3e0e31dcce85), sky130_fd_pr afc63d29f811, sky130_fd_sc_hd 2a8fc299668d |
| ngspice | 45 |
| xschem | 3.4.7 |
| Magic | 8.3.629 |
| Netgen | 1.5.321 |
| KLayout | 0.30.8 |
| Icarus Verilog | 13.0 |
| Yosys | 0.69+post |
| OpenROAD | 26Q2 |
| signoff | 1.6c |

## Documents

- doc/datasheet.rst: the reference manual of the macro, with its pins, both balances, electrical characteristics and curves from a sign-off run
- doc/model.rst: the error-and-noise model in both balances, the trim procedure and the firmware map
- doc/design_review.rst: faults found in the plan and in the review of the first landing, their fixes and the runs that cover them
- doc/core_layout.rst: the drawn core, its floorplan, centroid orders and port labels
- doc/sc_layout.rst, doc/ota_layout.rst, doc/comp_layout.rst: the drawn converter, OTA and comparator, with their floorplans, matching, ports and own rows
- doc/crossings.rst: figures of every block's shortest bench at the crossings of the ranges
- doc/controller.rst: the controller's pins, sequence, verification and physical design
- doc/failures/: design failures met on the way, each with its cause and fix
