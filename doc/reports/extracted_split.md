# Why the split shrinks after extraction

On the schematic the `ac` bench at tt gives f0_lp and f0_bp 4.3 % apart, because the mirror poles add excess phase to both integrators. On the extracted biquad the split is 2.5 %, and Q falls from 0.716 to 0.705. The extracted VDTA alone, inside the schematic's biquad, had raised the split by 0.14 points (`doc/reports/vdta.md`), so the drop comes from the wiring of the capacitors.

The cause is wire resistance in series with C2. The gm1 current that charges C2 flows from the VDTA's Z trunk along the z line and spine to C2's top plate bus, and returns from C2's bottom plate bus along the VSS spine and the via stacks into the VDTA's substrate ring. Those paths add a few tens of ohms in series with 30.6 pF, which places a zero near 1/(2π·R·C2) and gives the z integrator some phase lead. That lead cancels part of the mirror poles' lag. By hand, 35 Ω in series with C2 gives ω·R·C2 = 6.7 mrad at 1 MHz, about a quarter of the lag of the schematic's split.

The effect was separated by shorting the resistors of one net at a time in `build/extracted/khn_biquad.spice` (every R of that net set to 1 mΩ) and running `benches/ac.sp` at tt with the project's ngspice runner. The netlist is the one `signoff extract signoff/khn.toml khn_biquad` wrote from the layout of 2249b35, and the script that edited it was a one-off and is not kept.

| netlist | f0_lp (MHz) | f0_bp (MHz) | split | Q |
|---|---|---|---|---|
| extracted | 0.9812 | 1.0058 | 2.48 % | 0.7052 |
| every resistor shorted | 0.9683 | 1.0100 | 4.21 % | 0.7188 |
| every capacitor removed | 0.9953 | 1.0174 | 2.19 % | 0.7003 |
| z resistors shorted | 0.9729 | 1.0055 | 3.29 % | 0.7118 |
| VSS resistors shorted | 0.9744 | 1.0068 | 3.27 % | 0.7115 |
| IN resistors shorted | 0.9813 | 1.0076 | 2.64 % | 0.7053 |
| HP resistors shorted | 0.9812 | 1.0059 | 2.48 % | 0.7052 |
| VDD resistors shorted | 0.9828 | 1.0074 | 2.47 % | 0.7057 |

The z and VSS paths each carry about 0.8 points of the 1.7-point drop, and node p's wiring about 0.16. Since the effect is a resistance, it grows with f0: at the top of the tuning list the extracted split is 0.25 % against 5.6 % on the schematic, and Q there is 0.680 against 0.713 (`signoff sim signoff/khn.toml tune --corner tt`, with and without `--schematic`). The metal's resistance rises with temperature and moves with the process, while one extracted netlist, at the typical sheet resistances of the kit's Magic rules, serves every corner. The cancellation is therefore a property of this layout and not a designed compensation. Any change to the z or VSS routing should be read against this table before the split is taken as met.
