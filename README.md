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
| atitherm_core | cells/atitherm_core.sch | 3×3 pnp_05v5_W3p40L3p40 array (QH centre at 16 µA, QL ring of eight at 2 µA), pfet_01v8 mirror units with a reference unit, pfet_01v8_lvt cascodes, a 2 pF MIM on each diode node |
| atitherm_bias | cells/atitherm_bias.sch | ibias reference diode, vpm and vcasp sinks with a fivefold boost, OTA bias current, VCM, power-down switches |
| atitherm_ota | cells/atitherm_ota.sch | single-ended folded-cascode OTA with an NMOS input pair |
| atitherm_sc | cells/atitherm_sc.sch | Cu = 200 fF, α·Cu = 1 pF, 5-bit trim array of 1 × 1 µm MIM units, Cint = 600 fF, transmission-gate switches, correlated double sampling, integrator reset |
| atitherm_comp | cells/atitherm_comp.sch | StrongARM comparator with an SR latch |
| atitherm_clkgen | cells/atitherm_clkgen.sch | non-overlapping φ1 and φ2 with early phases, decision gating in φ2, comparator strobe, enable gating |
| atitherm_macro | spice/atitherm_macro.spice | the six leaves and the buffers of the digital pins |
| atitherm_ctrl | rtl/atitherm_ctrl.sv | sequencer, ones counter, idle clock gate (sky130_fd_sc_hd__dlclkp_1); see doc/controller.rst |

The leaves are xschem schematics, netlisted by `make netlists` into build/cells. The model of the converter loop is in model/loop.py, and the measurements that the benches print are in measure/.

## Getting started

On a fresh machine of the chip kind, the first command sets up and runs the main job, the whole circuit on transistors at the typical corner, and the second sets up and runs the tests:

    sh tools/setup.sh && make system
    sh tools/setup.sh && make tests

`make` builds the cell netlists and the controller for d_cosim. The project needs `signoff`, the sign-off command of this machine, to run its benches and judge them against the specification's limits: `signoff run signoff/atitherm.toml` runs every bench at every corner, and `signoff sim signoff/atitherm.toml BENCH --corner tt` runs one. Only a verdict of SIGNOFF PASS is signed off. Until then open items are listed in signoff/pending, which every run prints.

## Benches

| Bench | Source | What it runs |
|---|---|---|
| wake | benches/wake.sp | core and bias from power-down, ΔVBE 10 µs after enable against its value at 100 µs |
| frontend | benches/frontend.sp | .noise on each diode node from 1 kHz to 1 GHz, and the response of the diode nodes to a current into vpm |
| match | benches/match.sp | mirror-ratio error over fixed-seed mismatch samples |
| ota | benches/ota.sp | loop gain of the OTA with its switched-capacitor load in φ1 and φ2 |
| sleep | benches/sleep.sp | the macro in power-down with the bench clock running, supply current from a transient |
| system | benches/system.py | the whole macro on transistors with the controller as RTL through d_cosim on Icarus, 200 decisions after the integrator reset, against the loop model on the same corner's front-end operating point and capacitor values |

## Results

RESULTS_TABLE

## Documents

- doc/design_review.rst: faults found in the plan, their fixes and the runs that cover them
- doc/controller.rst: the controller's pins and sequence
- doc/failures/: design failures met on the way, each with its cause and fix
