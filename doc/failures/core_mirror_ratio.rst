Mirror ratio of the first core
==============================

The first core used mirror units of W/L = 10/16 µm. The match bench at tt with 30
mismatch samples (schematic) gave a ratio error of −0.04 % mean with σ = 0.33 %, so
mean − 3σ was −1.03 % against the specification's ±1 %.

In strong inversion the current mismatch of a unit at fixed current scales with
A_VT/(Vov·√(WL)), and Vov scales with √(L/W), so σ depends on L alone. Runs at
L = 20 µm with W = 8, 11 and 14 µm confirmed this: σ stayed at 0.26 % for all three.
A first attempt at L = 22 µm stopped with no model, because the kit's pfet_01v8 bins
end at L = 20.2 µm.

The units are now W/L = 11/20 µm (220 µm², Vov near 0.3 V), the longest binned length.
The same bench then gave σ = 0.23 % and a 3σ span of −0.62 % to +0.74 %. A further
gain needs series-stacked units, which cost VSG headroom on vpm at ss_cold.
