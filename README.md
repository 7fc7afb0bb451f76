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

The leaves are xschem schematics drawn by hand, netlisted by `make netlists` into build/cells, and the core's layout is drawn by `make layout` into build/layout. The model of the converter loop is in model/loop.py, and the measurements that the benches print are in measure/.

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
| system | benches/system.py | the whole macro on transistors with the controller as RTL through d_cosim on Icarus, 200 decisions after the integrator reset, against the loop model on the same corner's front-end operating point and capacitor values |
| core | benches/core.sp | the extracted core alone with bench bias, noise on the QH diode node (signoff/atitherm_core.toml) |

The packet_drift, trim_monotonic, trim_step_spread and clock_gap rows are the project's own and are not locked.

## Results

The table below is spec/table.md of the `signoff run signoff/atitherm.toml` that .ci/run made on a clean clone of this tree on 2026-12-22, which ended SIGNOFF OPEN. Every figure is from the schematic netlists; no block is drawn yet. The rows that are not measured wait for the model bench, the controller's logic bench and its flow, and are listed in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ΔVBE 10 µs after enable against its final value, core and bias from power-down (transistors) | at most 20 | 0.099176 | uV | ff_hot | 0.02159 | 0.099176 | met on the schematic |
| largest error from 0 to 105 °C after the one-point trim at 65 °C (model, nominal devices) | at most 2.5 |  | degC |  |  |  | not measured |
| largest error from 0 to 105 °C after the one-point trim at 65 °C (model, mismatch samples) | at most 2.5 |  | degC |  |  |  | not measured |
| integrated noise on the QH diode node, 1 kHz to 1 GHz (transistors, an estimate from .noise) | at most 60 | 47.729 | uV | ff_hot | 34.836 | 47.729 | met on the schematic |
| integrated noise on the QL diode node, 1 kHz to 1 GHz (transistors, an estimate from .noise) | at most 60 | 45.468 | uV | ff_hot | 33.725 | 45.468 | met on the schematic |
| mirror-ratio error before trim, mean ± 3σ (transistors, mismatch run) | at least -1, at most 1 | 0.73897 | % | tt, 3sigma of 30 samples | -0.62187 | 0.73897 | met on the schematic |
| average supply power while converting (transistors) | at most 180 | 71.224 | uW | tt | 71.224 | 71.224 | met on the schematic |
| supply current in power-down at 105 °C, bench reference excluded (transistors) | at most 2 | 0.3783 | uA | ff_hot temp=105 | 0.045261 | 0.3783 | met on the schematic |
| ones in 200 decisions of the whole circuit against the model (transistors and model) | at most 2 | 1 | count | tt | 1 | 1 | met on the schematic |
| ones in 200 decisions of the whole circuit against the model (transistors and model) | at most 3 | 1 | count | tt | 1 | 1 | met on the schematic |
| OTA loop-gain phase margin with its switched-capacitor load, worse of the two phases (transistors) | at least 55 | 78.435 | deg | ss_cold | 78.435 | 82.078 | met on the schematic |
| rise of the mirror-gate to diode-node response above its low-frequency value, from the Cgd zero (transistors) | at most 1 | 0 | dB | tt | 0 | 0 | met on the schematic |
| failed checks of the self-checking bench around the model | at most 0 |  | count |  |  |  | not measured |
| outputs that are unknown after reset in Icarus | at most 0 |  | count |  |  |  | not measured |
| worst setup or hold slack of the routed controller at the slow corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup or hold slack of the routed controller at the fast corner with a 5% derate | at least 0 |  | ns |  |  |  | not measured |
| routing DRC violations of the controller after detailed routing | at most 0 |  | count |  |  |  | not measured |
| rms spread of repeated conversions (model) | at most 0.2 |  | degC |  |  |  | not measured (stretch) |
| largest error from 0 to 105 °C after trim (model) | at most 1 |  | degC |  |  |  | not measured (stretch) |

Figures per corner from the same run:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| wake.dvbe_error_uv (µV) | 0.022 | 0.039 | 0.099 |
| frontend.vn_high_uv / vn_low_uv (µV rms) | 38.9 / 37.6 | 34.8 / 33.7 | 47.7 / 45.5 |
| ota.phase_margin_deg | 80.8 | 78.4 | 82.1 |
| sleep.idd_ua at 105 °C (µA, macro only) | 0.090 | 0.045 | 0.378 |
| system.ones (transistors) / ones_model | 85 / 84 | 78 / 77 | 107 / 106 |
| system.ones_fine_error (count in 200) | 0.54 | 0.96 | 0.90 |
| system.changes_in_phase2 | 0 | 0 | 0 |
| system.active_uw (µW) | 71.2 | 66.1 | 78.6 |

The active power holds the macro and the 1 µA bench reference. The controller runs as RTL in the system bench and draws nothing from vccd there, and the sleep figure holds the macro alone; both wait for the controller's netlist of kit cells.

### CPU time

Single-threaded ngspice time of each bench at each corner, from the run logs of the same sign-off run (ota and sleep from `signoff sim` of the same tree). The whole sign-off run took 7.5 minutes on 8 cores.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| wake | 1.6 s | 1.4 s | 1.3 s |
| frontend | 0.3 s | 0.3 s | 0.4 s |
| match, 30 mismatch samples at tt | 8.1 s | | |
| ota | 1.5 s | 1.6 s | 1.5 s |
| sleep | 29 s | 29 s | 29 s |
| system, whole circuit | 439 s | 433 s | 435 s |


## Documents

- doc/design_review.rst: faults found in the plan and in the review of the first landing, their fixes and the runs that cover them
- doc/core_layout.rst: the drawn core, its floorplan, centroid orders and port labels
- doc/crossings.rst: figures of every block's shortest bench at the crossings of the ranges
- doc/controller.rst: the controller's pins and sequence
- doc/failures/: design failures met on the way, each with its cause and fix
