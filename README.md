# atitherm

atitherm is a duty-cycled BJT thermal sensor hard macro for the hotspots of a many-core processor, on SKY130. A pnp_05v5 pair biased 1:8 by a cascoded high-overdrive PMOS mirror gives VBE and ΔVBE, and a first-order charge-balancing switched-capacitor converter counts how often VBE must be subtracted to balance α·ΔVBE over 1024 cycles of a 1 MHz clock. The ones count N1 gives μ = N1/1024 = αΔVBE/(VBE + αΔVBE), which firmware maps to degrees. A SystemVerilog controller wakes the macro, waits 10 cycles, resets the integrator, counts 1024 decisions and powers the macro down, so a conversion takes 1036 cycles. The target is ±2.5 °C after a one-point trim at 65 °C from 0 to 105 °C, a 10 µs wake and at most 2 µA in power-down.

```
 ibias ──► bias ──► core ──vbeh,vbel──► sc ──► ota ──► comp ──► bit ──► ctrl ──► code, done
            ▲                              ▲              │      ▲           │
            en                        clkgen ◄── clk ─────┴──────┼───────────┤
                                           ▲                     └─ bit      en, boost, rst_int
```

## Blocks

| Cell | Source | Contents |
|---|---|---|
| atitherm_core | cells/atitherm_core.sch, layout/atitherm_core.tcl | 3×3 pnp_05v5_W3p40L3p40 array (QH centre at 16 µA, QL ring of eight at 2 µA), pfet_01v8 mirror units with a reference unit, pfet_01v8_lvt cascodes, a 2 pF MIM on each diode node; drawn in Magic (doc/core_layout.rst) |
| atitherm_bias | cells/atitherm_bias.sch | ibias reference diode, vpm and vcasp sinks with a fivefold boost, OTA bias current, vcm divider with a unity-gain buffer, power-down switches |
| atitherm_ota | cells/atitherm_ota.sch | single-ended folded-cascode OTA with an NMOS input pair |
| atitherm_sc | cells/atitherm_sc.sch, slice atitherm_sc_trimbit | Cu = 200 fF, α·Cu = 1 pF, 5-bit trim array of 1 × 1 µm MIM units, Cint = 600 fF, transmission-gate switches, correlated double sampling, integrator reset; nint brought out to the comparator |
| atitherm_comp | cells/atitherm_comp.sch | StrongARM comparator with an SR latch |
| atitherm_clkgen | cells/atitherm_clkgen.sch, slices atitherm_clkgen_* | non-overlapping φ1 and φ2 with early phases, decision gating in φ2, comparator strobe, enable gating, interlocks on the switch gates |
| atitherm_macro | spice/atitherm_macro.spice | the six leaves and the buffers of the digital pins |
| atitherm_ctrl | rtl/atitherm_ctrl.sv | sequencer, ones counter, idle clock gate (sky130_fd_sc_hd__dlclkp_1); see doc/controller.rst |

The leaves are xschem schematics drawn by hand, netlisted by `make netlists` into build/cells, and the core's layout is drawn by `make layout` into build/layout. `make ctrl` synthesises the controller with Yosys into kit cells and writes their transistor-level netlist into build/ctrl for the sleep and power benches. The error-and-noise model, the trim procedure (model/trim.py) and the firmware map (model/firmware_map.py, written by model/fit_map.py) are in model/, and the measurements that the benches print are in measure/.

In each cycle the converter samples every capacitor set in φ1 and moves the bottom plates that the decision selects in φ2. At the falling clock edge pout opens first, so Cint holds the integrator state while the plates are still driven. p1e closes right after it, the φ2 switches open, the comparator reads nint, Cint's own plate, and only then does p1 close. doc/failures/sc_switch_charge.rst gives the reasons for this order.

## Getting started

On a fresh machine of the chip kind, the first command sets up and runs the main job, the whole circuit on transistors at the typical corner, and the second sets up and runs the tests:

    sh tools/setup.sh && make system
    sh tools/setup.sh && make tests

`make` builds the cell netlists, the core's layout and the controller for d_cosim. The project needs `signoff`, the sign-off command of this machine, to run its benches and judge them against the specification's limits: `signoff run signoff/atitherm.toml` runs every bench at every corner, `signoff run signoff/atitherm_core.toml` signs off the drawn core (DRC, LVS, extraction and its noise row), and `signoff sim signoff/atitherm.toml BENCH --corner tt` runs one bench. Only a verdict of SIGNOFF PASS is signed off. Until then open items are listed in signoff/pending, which every run prints. `make crossings` runs signoff/crossings.toml once, outside CI, and its figures are recorded in doc/crossings.rst.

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
| clock | benches/clock.sp | the clock generator in the running macro, the least margin of each ordering of the switch gates |
| system | benches/system.py | the whole macro on transistors with the controller as RTL through d_cosim on Icarus, 200 decisions after the integrator reset, against the loop model on the same corner's front-end operating point and capacitor values, and against the model with the packet errors of its own short converter transient; active power adds the controller's vccd power from its kit-cell netlist (benches/controller_power.sp) |
| model | benches/model.py | the front end over 0 to 105 °C, the OTA's gain, the capacitors, .noise of the diode nodes and a short converter transient at 0 °C and 105 °C for the packet errors, then the error-and-noise model (model/), the one-point trim at 65 °C and the firmware map over a 0.05 °C sweep (doc/model.rst) |
| logic | benches/logic.py | the controller's self-checking testbench and reset test in Icarus (tb/) |
| flow | flow/run.py | the controller through the stock OpenROAD flow on sky130hd, routed, and timed at the slow and fast corners with a 5 % derate |
| core | benches/core.sp | the extracted core alone with bench bias, noise on the QH diode node (signoff/atitherm_core.toml) |

The packet_drift, trim_monotonic, trim_step_spread and clock_gap rows are the project's own and are not locked.

## Results

The tables below are spec/table.md of the two sign-off runs that .ci/run made on a clean clone of commit 6f1e359 on 2026-12-23, with an empty HOME. `signoff run signoff/atitherm.toml` ended SIGNOFF OPEN (14 of 21 rows measured and met, the 7 open rows are the model, logic and flow rows of signoff/pending), and `signoff run signoff/atitherm_core.toml` ended SIGNOFF PASS. The wake, noise, peaking and mirror-ratio rows simulate the extracted core (capacitance only) with the schematic bias, and signoff labels them "met on the schematic" because the bias cell is still a schematic. Every other figure is from the schematic netlists.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ΔVBE 10 µs after enable against its final value, core and bias from power-down (transistors) | at most 20 | 0.066483 | uV | ff_hot | 0.022601 | 0.066483 | met on the schematic |
| largest error from 0 to 105 °C after the one-point trim at 65 °C (model, nominal devices) | at most 2.5 |  | degC |  |  |  | not measured |
| largest error from 0 to 105 °C after the one-point trim at 65 °C (model, mismatch samples) | at most 2.5 |  | degC |  |  |  | not measured |
| integrated noise on the QH diode node, 1 kHz to 1 GHz (transistors, an estimate from .noise) | at most 60 | 46.337 | uV | ff_hot | 34.049 | 46.337 | met on the schematic |
| integrated noise on the QL diode node, 1 kHz to 1 GHz (transistors, an estimate from .noise) | at most 60 | 44.392 | uV | ff_hot | 33.083 | 44.392 | met on the schematic |
| mirror-ratio error before trim, mean ± 3σ (transistors, mismatch run) | at least -1, at most 1 | -0.72195 | % | tt, 3sigma of 30 samples | -0.72195 | 0.70138 | met on the schematic |
| average supply power while converting (transistors) | at most 180 | 88.261 | uW | tt | 88.261 | 88.261 | met on the schematic |
| supply current in power-down at 105 °C, bench reference excluded (transistors) | at most 2 | 0.40109 | uA | ff_hot temp=105 | 0.046033 | 0.40109 | met on the schematic |
| ones in 200 decisions of the whole circuit against the model (transistors and model) | at most 2 | 0 | count | tt | 0 | 0 | met on the schematic |
| ones in 200 decisions of the whole circuit against the model (transistors and model) | at most 3 | 0 | count | tt | 0 | 0 | met on the schematic |
| OTA loop-gain phase margin with its switched-capacitor load, worse of the two phases (transistors) | at least 55 | 67.757 | deg | ss_cold | 67.757 | 79.014 | met on the schematic |
| rise of the mirror-gate to diode-node response above its low-frequency value, from the Cgd zero (transistors) | at most 1 | 0 | dB | tt | 0 | 0 | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 |  | count |  |  |  | not measured |
| outputs that are unknown after reset in Icarus | at most 0 |  | count |  |  |  | not measured |
| worst setup or hold slack of the routed controller at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup or hold slack of the routed controller at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| routing DRC violations of the controller after detailed routing | at most 0 |  | count |  |  |  | not measured |
| rms error of single conversions about a smooth fit over a fine temperature sweep, quantisation and noise included (model) | at most 0.2 |  | degC |  |  |  | not measured (stretch) |
| largest error from 0 to 105 °C after trim (model) | at most 1 |  | degC |  |  |  | not measured (stretch) |
| change of the converter's μ error from 0 °C to 105 °C at the corner's process and supply, in counts of 1024, against the unloaded front end and the netlist's capacitor ratio (transistors) | at most 0.5 | 0.24923 | count | ss_cold | 0.076322 | 0.24923 | met on the schematic |
| trim steps against the sense of the sweep over words 0, 15, 16, 17 and 31 (transistors) | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| largest departure of a trim step per word from the mean step of the sweep (transistors) | at most 30 | 7.4439 | % | tt | 7.4439 | 7.4439 | met on the schematic |
| least time between the clock phases in the running macro, each switch taken as open or closed at half supply on both of its gates (transistors) | at least 0.5 | 1.6791 | ns | ff_hot | 1.6791 | 2.9417 | met on the schematic |

The drawn core on its own, with bench bias (DRC zero in KLayout's and Magic's rules, LVS matched, 19 476 µm²):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| integrated noise on the QH diode node of the extracted core alone with bench bias, 1 kHz to 1 GHz (transistors, an estimate from .noise) | at most 60 | 46.451 | uV | ff_hot | 34.102 | 46.451 | met |

Figures per corner from the same run:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| wake.dvbe_error_uv (µV, extracted core) | 0.023 | 0.036 | 0.066 |
| wake.vbe_high_error_uv (µV, extracted core) | 7.9 | 4.9 | 22.2 |
| frontend.vn_high_uv / vn_low_uv (µV rms, extracted core) | 37.9 / 36.8 | 34.0 / 33.1 | 46.3 / 44.4 |
| core.vn_high_uv (µV rms, extracted core alone) | 38.0 | 34.1 | 46.5 |
| ota.phase_margin_deg / pm_gap_deg | 75.9 / 64.5 | 67.8 / 57.8 | 79.0 / 68.2 |
| sleep.idd_ua at 105 °C (µA, macro only) | 0.095 | 0.046 | 0.401 |
| packet.mu_error_counts at 0 °C / 105 °C | +0.22 / +0.03 | +0.16 / −0.09 | +0.17 / +0.09 |
| packet.mu_drift_counts | 0.18 | 0.25 | 0.08 |
| clock.gap_min_ns | 2.19 | 2.94 | 1.68 |
| system.ones (transistors) / ones_model | 84 / 84 | 77 / 77 | 106 / 106 |
| system.ones_fine_error (count in 200) | 0.13 | 0.14 | 0.08 |
| system.changes_in_phase2 | 0 | 0 | 0 |
| system.active_uw (µW) | 88.3 | 82.9 | 95.8 |

The trim bench at tt gave steps of one word that lie within 7.4 % of their mean and all in one sense. The active power holds the macro and the 1 µA bench reference. The controller runs as RTL in the system bench and draws nothing from vccd there, and the sleep figure holds the macro alone; both wait for the controller's netlist of kit cells. The crossings of the ranges are in doc/crossings.rst.

### CPU time

Single-threaded ngspice time of each bench at each corner, from the run logs of the same sign-off run (the system bench's own cpu_s). The whole .ci/run took about 10 minutes on 8 cores, 559 s of it in the main configuration's benches.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| wake | 1.6 s | 2.0 s | 1.6 s |
| frontend | 0.6 s | 0.5 s | 0.4 s |
| match, 30 mismatch samples at tt | 8.5 s | | |
| ota | 1.4 s | 1.3 s | 1.2 s |
| sleep | 35 s | 36 s | 36 s |
| packet | 192 s | 192 s | 196 s |
| trim, five words at tt | 442 s | | |
| clock | 203 s | 187 s | 212 s |
| system, whole circuit | 550 s | 547 s | 551 s |

## Documents

- doc/datasheet.rst: the reference manual of the macro, with its electrical characteristics and curves from a sign-off run
- doc/model.rst: the error-and-noise model, the trim procedure and the firmware map
- doc/design_review.rst: faults found in the plan and in the review of the first landing, their fixes and the runs that cover them
- doc/core_layout.rst: the drawn core, its floorplan, centroid orders and port labels
- doc/crossings.rst: figures of every block's shortest bench at the crossings of the ranges
- doc/controller.rst: the controller's pins, sequence, verification and physical design
- doc/failures/: design failures met on the way, each with its cause and fix
