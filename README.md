# celsiusflat-vga

A differential variable-gain amplifier IP for the receive path of a 10 Gb/s optical
link on IHP SG13G2, between the TIA and the limiting stage: sixteen gain codes from 0 to
16 dB, held within ±0.6 dB from -40 to 125 C and 2.375 to 2.625 V. The gain cell is a
Gilbert gain cell of npn13G2 with its diode pair tied to the supply, so the gain is a
resistor ratio times a current ratio, Av = (RL/(RE + re))·(IE/IB); a 4-bit code sets
IE/IB as a ratio of 50 µA unit sinks.

The whole VGA is at transistor level with its decoder, simulated at every corner of the
specification. The gain-cell core (vga_core) is drawn, checked and extracted; both
sign-off configurations simulate its extraction (capacitance only), the whole VGA's with
the other blocks from their schematics. The extraction holds no wiring resistance, so the
core's wiring is sized for its simulated currents and read back from the GDS: current
density, the resistance in series with RL and RE, and the diode-signal loop's legs. The gain code is registered on the rising edge of
the load strobe LD, and a power-on reset on DVDD presets it to code 0. A Verilog-A model,
fitted at each corner to block simulations, carries the fine temperature sweep and the
10 Gb/s eye. The datasheet is [doc/datasheet.md](doc/datasheet.md).

## Block diagram

```
 VCC ──┬───────────────┬──────────────────┬──────────────┬──────────── VCC
       │ D1 D2 (diodes)│ RL x2 (rppd)     │ catch clamps │ RC (shared)
       │  dp    dn     │                  │ (op <-> on)  │
 INP ─► Q1 Q2 input ──► QS1 QS2 signal ──► op, on ──────► QF1 QF2 followers ─► OUTP OUTN
 INN ─► pair, RE+CE     pair (tail IE)     QB1 QB2 balance pair              (hv tails, VBF)
        between the     (bases VBB, tail IX = replica of IB)
        emitters, two
        IB/2 tails
           ▲                  ▲                    ▲
 G[3:0], LD ─► code register ─► 72-bit thermometer ─► converter: 128 main units (IE | IB/2, IB/2),
 (DVDD)       (SystemVerilog,                          86 replica units (IX | dump)
 POR ───────►  d_cosim + Icarus)
 IREF ──► bias: VBN (unit sinks), VSW (switch level), VBB (balance pair, dump), VBF (followers)
```

| block | file | what |
|---|---|---|
| vga_core | xschem/vga_core.sch over vga_input.sch, vga_gaincell.sch; layout/vga_core.tcl | input pair (2 x Nx=4 per side) with one degeneration resistor (rppd + rhigh + rppd) and CE between the emitters; diode and signal pairs (4 x Nx=5 per side); balance pair; RL 220 Ω rppd; neutralisation by the base-collector junctions of three Nx=9 dummy npn13G2 a side (emitters open); differential clamps; catch clamps K3/K4 drawn with their bases on VBB, where they stay off; every DC connection listed with its current at the head of the layout script and read from the GDS by layout/wiring.py |
| vga_unit | xschem/vga_unit.sch | one 50 µA unit: two 25 µA halves, sink, switch pair and drivers on the VSW rail |
| vga_ctrl | spice/vga_ctrl.spice (written by spice/vga_ctrl.tcl) | decoder instance, wired groups and the 144 steered unit instances |
| vga_follower | xschem/vga_follower.sch | emitter followers (Nx=2), shared 200 Ω collector resistor, sg13_hv_nmos tails of 2 mA |
| vga_bias | xschem/vga_bias.sch | from the 100 µA IREF: VBN, VSW, VBB, VBF, start-up |
| vga_decoder | rtl/vga_decoder.sv | code to thermometer through a 16-entry table, registered on LD's rising edge, preset to code 0 by por_n (synthesisable) |
| vga_por | xschem/vga_por.sch | power-on reset on DVDD: por_n low until DVDD passes 0.76 to 0.90 V (over the corners), then for 130 to 450 ns; about 2 µA once released |
| vga_pulldown | xschem/vga_pulldown.sch | 1 MΩ rhigh pull-downs on G0..G3 and LD |
| top | spice/celsiusflat_vga.spice | the blocks and estimated wire loads, split inside/outside the core |
| model | model/celsiusflat_vga.va, model/fit.tcl | the whole VGA as its gain law in Verilog-A, its parameters fitted at each corner from block runs (see "Model") |

## Ports

| pin | direction | function |
|---|---|---|
| VCC, GND | supply | 2.5 V ±5 % analog supply; ground and substrate |
| DVDD | supply | 1.2 V ±10 % for the gain-code register and its power-on reset; either supply may come up first |
| INP, INN | in | DC-coupled from the TIA; common mode VCC - 0.85 V ± 0.1 V |
| OUTP, OUTN | out | emitter followers, for the limiting stage's input (bench: 50 fF per leg) |
| G0..G3 | in | gain code, DVDD levels, G0 the LSB, 0 the lowest gain; 1 MΩ pull-down |
| LD | in | load strobe, DVDD levels: G is taken on the rising edge; 1 MΩ pull-down |
| IREF | in | 100 µA sunk into the pin, constant over temperature |

G may change in any order and with any skew while LD is low; the code reaches every unit
on the next rising edge of LD. From power-up until the first LD edge the code is 0,
whether G and LD are driven or left floating.

## Results

The two-core CI run of this issue's last code commit, e5f1e99 (a clean clone, `taskset -c
0,1 bash .ci/run`, nothing else running), started at 14:58 and had not ended at 16:58, 120
minutes later, when this was written: `signoff run signoff/vga_core.toml` had
ended SIGNOFF PASS in 652 s (both layout faults caught), and the models configuration
had run gain (5 corners and 30 mismatch samples), drift at 3 of 5 corners, gain_lowcm, gain_highcm, ac, thd, thd_c0, noise, power, vce, startup, mc, loop, decoder and flow, the model benches as far as their fit allowed (it fails at fast_cold and fast_hot, `signoff/pending`), and had started code_step, with drift at two corners, model_ld, eye, the rest of code_step and the faults check left. By the benches' own durations in that run the whole of CI would take
about 150 minutes, over CI's 120 (`signoff/pending`, ci_time_two_cores). The figures
that run printed, bench by bench, from each corner's command.log (a dash where the bench
had not run at that corner):

| Bench | Figure | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| gain | gain_max_db | 17.374 | 16.7872 | 16.8387 | 17.9372 | 17.4085 |
| gain | gain_min_db | 0.471346 | -0.126533 | 0.665173 | 0.67519 | 1.23547 |
| gain | step_max_db | 1.2553 | 1.29787 | 1.23179 | 1.28526 | 1.25388 |
| gain | peaking_max_db | 1.76623 | 2.97426 | 0.914437 | 2.35118 | 0.665648 |
| ac | bw_ghz | 7.81092 | 9.12553 | 5.12946 | 10.993 | 6.49067 |
| ac | peaking_db | 1.76623 | 2.97426 | 0.914437 | 2.35118 | 0.665648 |
| thd | thd_db | -50.9959 | -52.639 | -45.2381 | -52.424 | -47.9466 |
| noise | vn_in_nv | 4.23651 | 4.49222 | 4.99218 | 3.59015 | 4.24112 |
| vce | vce_max_v | 1.244 | 1.43075 | 1.19721 | 1.44966 | 1.08799 |
| vce | quad_vce_min_v | 0.708782 | 0.806329 | 0.427731 | 0.906413 | 0.504242 |
| vce | follower_vce_min_v | 0.365674 | 0.45928 | 0.406568 | 0.368851 | 0.312086 |
| startup | vce_max_v | 1.2631 | 1.46478 | 1.06438 | 1.47813 | 1.05396 |
| startup | settle_us | 0.2468 | 0.332634 | 0.594679 | 0.189692 | 0.33103 |
| drift | gain_drift_db | 0.484799 | 0.537847 | - | 0.403012 | - |
| thd_c0 | thd_db | -51.5015 | -52.2166 | -50.4951 | -49.4994 | -49.6818 |
| thd_c0 | vout_ppd | 399.915 | 399.917 | 396.426 | 399.879 | 399.894 |
| code_step | cm_peak_mv | - | - | - | - | - |
| code_step | settle_ns | - | - | - | - | - |
| model | model_error_db | 0.0788585 | 0.112163 | 0.112163 | - | - |
| gain_highcm | gain_max_db | - | 16.778 | - | - | - |

The table below is the last complete sign-off run, before the fifth issue's work:

From `.ci/run` on a clean clone of commit 299592f (2026-12-26), run on two of this
machine's eight cores (`taskset -c 0,1`) with nothing else running: 106 minutes (6,350 s) for the
whole of CI, exit 0, inside CI's 120 minutes but over the 90 that the work aimed at
(design notes, "CI time"). `signoff run signoff/celsiusflat_vga.toml` ended SIGNOFF OPEN,
every failure on `signoff/pending`, and its faults check caught all three of its planted
faults; `signoff run signoff/vga_core.toml` ended SIGNOFF PASS. The table is
`build/signoff/celsiusflat_vga/spec/table.md` of that run, copied as it was written. The
core (vga_core) is simulated from its extraction at every corner and sample, the other
blocks from their schematics; sign-off writes "on the schematic" for any run that holds a
schematic block. "Where" is the worst corner, or the worst of 30 mismatch samples at typ.
The datasheet, `doc/datasheet.md`, is written from the same run by `make datasheet`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Maximum gain (highest code) | at least 16 | 16.788 | dB | slow_cold | 16.788 | 17.938 | met on the schematic |
| Minimum gain (lowest code) | at most 2 | 1.2366 | dB | fast_hot | -0.12464 | 1.2366 | met on the schematic |
| Largest step between adjacent codes | at most 1.5 | 1.2978 | dB | slow_cold | 1.2317 | 1.2978 | met on the schematic |
| Smallest step between adjacent codes (monotonic) | at least 0 | 0.87679 | dB | fast_hot | 0.87679 | 0.95134 | met on the schematic |
| Gain at every code against its 27 C, 2.5 V value, -40 to 125 C, 2.375 to 2.625 V | at most 0.6 | 0.5379 | dB | slow_cold | 0.40308 | 0.5379 | met on the schematic |
| -3 dB bandwidth at maximum gain | at least 5 | 5.1533 | GHz | slow_hot | 5.1533 | 11.926 | met on the schematic |
| THD at 400 mVppd differential output, 1 GHz, maximum gain | at most -40 | -44.936 | dB | slow_hot | -52.811 | -44.936 | met on the schematic |
| Input-referred noise at 1 GHz, maximum gain, source excluded | at most 10 | 4.9903 | nV/rtHz | slow_hot | 3.5897 | 4.9903 | met on the schematic |
| Supply power at any code | at most 60 | 39.003 | mW | typ | 39.003 | 39.003 | met on the schematic |
| Largest VCE of any npn13G2, with signal | at most 1.5 | 1.4508 | V | fast_cold | 1.09 | 1.4508 | met on the schematic |
| Maximum gain (highest code), typical corner | at least 16 | 17.374 | dB | typ | 17.374 | 17.374 | met on the schematic |
| Minimum gain (lowest code), typical corner | at most 2 | 0.47282 | dB | typ | 0.47282 | 0.47282 | met on the schematic |
| Largest step between adjacent codes, typical corner | at most 1.5 | 1.2552 | dB | typ | 1.2552 | 1.2552 | met on the schematic |
| Smallest step between adjacent codes, typical corner | at least 0 | 0.94854 | dB | typ | 0.94854 | 0.94854 | met on the schematic |
| Start-up of the bias and the output common mode after both supply orders | at most 10 | 0.59841 | us | slow_hot | 0.18947 | 0.59841 | met on the schematic |
| Maximum gain over mismatch | at least 16 | 17.232 | dB | typ sample 24 | 17.232 | 17.49 | met on the schematic |
| Minimum gain over mismatch | at most 2 | 0.58917 | dB | typ sample 9 | 0.26992 | 0.58917 | met on the schematic |
| Largest step over mismatch | at most 1.5 | 1.2657 | dB | typ sample 26 | 1.2469 | 1.2657 | met on the schematic |
| Smallest step over mismatch (monotonic) | at least 0 | 0.94098 | dB | typ sample 12 | 0.94098 | 0.95541 | met on the schematic |
| Verilog-A model against the transistors, gain at every code | at most 0.5 | 0.11197 | dB | slow_cold | 0.051803 | 0.11197 | met on the schematic |
| Model alone: gain at every code, -40 to 125 C in 5 C steps, against its 27 C value | at most 0.6 | 0.52284 | dB | slow_cold | 0.3743 | 0.52284 | met on the schematic |
| Output offset, untrimmed (sigma over mismatch) | no limit | 63.777 | mV | typ, sigma of 30 samples | 63.777 | 63.777 | measured on the schematic (stretch) |
| Area of the drawn gain-cell core | no limit | 10825 | um2 | the bounding box of vga_core | 10825 | 10825 | measured (stretch) |
| Model alone: eye height, 10 Gb/s PRBS7, maximum gain | no limit | 399.98 | mV | typ | 379.53 | 399.98 | measured on the schematic (stretch) |
| Model alone: eye width, 10 Gb/s PRBS7, maximum gain | no limit | 0.97309 | UI | typ | 0.95943 | 0.99149 | measured on the schematic (stretch) |
| -3 dB bandwidth at maximum gain, extracted core | at least 8 | 5.1533 | GHz | slow_hot | 5.1533 | 11.926 | missed on the schematic (stretch) |
| Gain held within 0.3 dB over temperature and supply | at most 0.3 | 0.5379 | dB | slow_cold | 0.40308 | 0.5379 | missed on the schematic (stretch) |
| Codes loaded with LD through skewed G edges whose decoder outputs differ from the code map | at most 0 | 0 | codes | typ | 0 | 0 | met |
| Decoder outputs that are X, Z or other than code 0's pattern after the power-on reset, before any LD edge | at most 0 | 0 | outputs | typ | 0 | 0 | met |
| Worst setup slack of the routed logic, slow and fast corners, 5 % derate | at least 0 | 0.45713 | ns | typ | 0.45713 | 0.45713 | met |
| Worst hold slack of the routed logic, slow and fast corners, 5 % derate | at least 0 | 0.32342 | ns | typ | 0.32342 | 0.32342 | met |
| Routing and antenna violations of the routed logic | at most 0 | 0 | count | typ | 0 | 0 | met |
| Smallest VCE of the signal and balance pairs at 400 mVppd out, codes 0 and 15 | at least 0.45 | 0.42767 | V | slow_hot | 0.42767 | 0.90641 | missed on the schematic |
| Output level of the thd run, 400 mVppd differential within 2 % | at least 392, at most 408 | 398.59 | mVppd | slow_hot | 398.59 | 400.74 | met on the schematic |
| Maximum gain (highest code), input common mode 0.1 V low | at least 16 | 16.799 | dB | slow_cold | 16.799 | 16.799 | met on the schematic |
| Minimum gain (lowest code), input common mode 0.1 V low | at most 2 | -0.10604 | dB | slow_cold | -0.10604 | -0.10604 | met on the schematic |
| Largest step between adjacent codes, input common mode 0.1 V low | at most 1.5 | 1.2971 | dB | slow_cold | 1.2971 | 1.2971 | met on the schematic |
| Smallest step between adjacent codes, input common mode 0.1 V low | at least 0 | 0.90822 | dB | slow_cold | 0.90822 | 0.90822 | met on the schematic |
| Smallest VCE of the signal and balance pairs under 400 mVppd-in overdrive | at least 0.3 | 0.12763 | V | slow_hot | 0.12763 | 0.52397 | missed on the schematic |
| Output level of the vce bench's 400 mVppd-out window, code 0 | at least 392, at most 408 | 399.87 | mV | fast_cold | 399.87 | 399.95 | met on the schematic |
| Output level of the vce bench's 400 mVppd-out window, code 15 | at least 392, at most 408 | 399.94 | mV | slow_hot | 399.94 | 400.01 | met on the schematic |
| Smallest VCE of the output followers, with signal and overdrive | at least 0.3 | 0.30855 | V | fast_hot | 0.30855 | 0.45299 | met on the schematic |
| Recovery after a 400 mVppd-in overdrive burst, to within 10 % of the small-signal output | at most 1 | 0.12 | ns | slow_cold | 0.07 | 0.12 | met on the schematic |
| Highest drain voltage (VDS) of the follower tails (sg13_hv_nmos), with signal and overdrive | at most 3.3 | 1.5255 | V | fast_hot | 1.1227 | 1.5255 | met on the schematic |
| Highest VDS of the unit switches (sg13_lv_nmos), with signal and overdrive | at most 1.32 | 1.0571 | V | fast_hot | 0.5018 | 1.0571 | met on the schematic |
| Peaking of the gain at the highest code | at most 1 | 3.2017 | dB | slow_cold | 0.14095 | 3.2017 | missed on the schematic |
| Steered units after start-up with G and LD floating, VCC first (code 0's count) | at least 3, at most 3 | 3 | units | typ | 3 | 3 | met on the schematic |
| Steered units after start-up with G and LD floating, DVDD first (code 0's count) | at least 3, at most 3 | 3 | units | typ | 3 | 3 | met on the schematic |
| Steered units after start-up with G and LD floating, DVDD ramped over 100 us (code 0's count) | at least 3, at most 3 | 3 | units | typ | 3 | 3 | met on the schematic |
| Largest VCE of any npn13G2 during start-up, both supply orders and the slow DVDD ramp | at most 1.5 | 1.5748 | V | fast_cold | 1.1718 | 1.5748 | missed on the schematic |
| Output common mode's kick when code 0 lands on DVDD's arrival, VCC first and on the slow DVDD ramp | no limit | 22.59 | mV | typ | 19.616 | 24.888 | measured on the schematic (stretch) |
| Gain cell's current gain against IE/IB, code 15 | no limit | -1.2628 | dB | typ | -1.8774 | -0.87423 | measured (stretch) |
| Gain cell's current gain against IE/IB, code 0 | no limit | 0.381 | dB | typ | 0.20312 | 0.65555 | measured (stretch) |
| Outputs of the routed logic's netlist that differ from the RTL or are unknown, every code loaded with LD after every code, and the power-on reset | at most 0 | 0 | outputs | typ | 0 | 0 | met |
| Gain settling to 0.1 dB after a code step loaded on LD (0-15-0, 7-8-7), 1 GHz at 400 mVppd out | at most 5 | 3.15 | ns | fast_hot | 1.7 | 3.15 | met on the schematic |
| Largest excursion of the output common mode (one-period mean) after a code step loaded on LD | at most 50 | 149.6 | mV | slow_hot | 93.929 | 149.6 | missed on the schematic |
| Output level of the code-step run at code 15, 400 mVppd within 2 % | at least 392, at most 408 | 397.06 | mV | slow_hot | 397.06 | 401.88 | met on the schematic |
| Output level of the code-step run at code 8, 400 mVppd within 2 % | at least 392, at most 408 | 401.08 | mV | slow_cold | 399.25 | 401.08 | met on the schematic |
| Transistors: eye height, 10 Gb/s PRBS7, maximum gain | no limit | 398.05 | mV | typ | 366.85 | 401.96 | measured on the schematic (stretch) |
| Transistors: eye width, 10 Gb/s PRBS7, maximum gain | no limit | 0.94375 | UI | typ | 0.91791 | 0.97177 | measured on the schematic (stretch) |
| Settled level of the transistors' eye, 400 mVppd differential within 2 % | at least 392, at most 408 | 394.09 | mVppd | fast_cold | 394.09 | 403.49 | met on the schematic |
| Settled level of the model's eye, 400 mVppd differential within 2 % | at least 392, at most 408 | 395.63 | mVppd | slow_hot | 395.63 | 400.06 | met on the schematic |

The drawn core alone, `signoff run signoff/vga_core.toml` in the same CI run: SIGNOFF PASS,
with DRC clean, LVS matched and capacitance extraction, at the five corners of the locked
limits; area 10,825 µm². Its table (`build/signoff/vga_core/spec/table.md`):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB bandwidth of the core alone at code 15, followers' input as load | at least 4.4 | 4.6569 | GHz | slow_hot | 4.6569 | 10.973 | met |
| Gain of the core alone at code 15 and 100 MHz, followers' input as load | at least 16.3 | 16.793 | dB | slow_hot | 16.793 | 17.934 | met |
| Loop current gain at code 15, drawn core with its legs against the schematic | at most 0.1 | 0.09457 | dB | slow_cold | 0.06167 | 0.09457 | met |
| Loop current gain at code 0, drawn core with its legs against the schematic | at most 0.1 | 0.04014 | dB | slow_cold | 0.02404 | 0.04014 | met |
| Worst current over the kit's DC limit of any via array or strap of the core's DC connections, codes 0 and 15 | at most 0.5 | 0.499 | ratio | fast_hot | 0.4716 | 0.499 | met |
| Fewest cuts of any via array on the core's DC connections | at least 2 | 2 | cuts | typ | 2 | 2 | met |
| Series wiring of each RL segment's taps at the kit's high corner, share of the segment | at most 0.5 | 0.449 | % | fast_cold | 0.3676 | 0.449 | met |
| Series wiring of each RE segment's heads at the kit's high corner, share of the segment | at most 0.5 | 0.4405 | % | fast_cold | 0.3674 | 0.4405 | met |
| Drop of RL's common VCC feed at the kit's high corner, codes 0 and 15 | at most 5 | 1.382 | mV | fast_hot | 1.305 | 1.382 | met |

Its two planted faults and the models configuration's three were caught: one Via3 cut in
RL1a's tap by em_ratio_max, RL drawn short by core_gain, the followers' collector resistor
at its first-cut value by vce_max, RL in rsil by model_drift, and the power-on reset
preset to code 15 by logic_reset.

## Commands

On a fresh machine with the tools below, from the project root:

    make sim CORNER=typ     # the main job: the whole VGA, gain of every code and AC sweep of every code
    make test               # the tests: tcltest of meas/, the decoder bench, and the sign-off run

Also: `make sim CORNER=slow TEMP=-40 VDD=2.375` (one corner; CORNER is typ, slow or
fast), `make mc` (output offset at code 15 over 30 fixed mismatch seeds),
`make bench BENCH=vce CORNER=fast TEMP=125` (one bench at one corner), `make netlist`
(xschem netlists of the leaf cells), `make rtl` (the decoder for Icarus),
`make layout` (the drawn core from layout/vga_core.tcl in Magic, its DC connections and
the drawn pieces that carry them in `build/layout/wiring.txt`, and its picture in
`doc/vga_core_layout.png`), `make drc lvs pex`
(the core's checks in its own sign-off configuration, `signoff/vga_core.toml`),
`make logic` (the decoder through the OpenROAD flow into `build/logic`, its figures and its
picture in `doc/vga_decoder_layout.png`; see "Logic"), and `make crossings` (the gain, vce, ac and startup benches at the six crossings of process,
passives, temperature and supply that no corner covers, outside CI; its table is
`doc/crossings.md`), `make model` (the model fitted at one corner, `CORNER` and `TEMP` as
for `make sim`, and its gain at every code beside the transistors' at -40, 27 and 125 C;
see "Model"), and `make datasheet` (`doc/datasheet.md` and its plots from the last
sign-off run in `build/signoff`, so after `make test`).

## Logic

The decoder (`rtl/vga_decoder.sv`) is synthesised by yosys (read_slang) onto the kit's
standard cells and placed and routed by the kit's stock OpenROAD flow ($FLOW_HOME,
platform ihp-sg13g2), all by `flow/logic.sh OUT`, which writes every output of the flow
into OUT. The design files are in `flow/logic/`: `config.mk`, `constraint.sdc`, and the
routing tracks and layer adjustment (`make_tracks.tcl`, `fastroute.tcl`). Timing is
repaired and reported at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners
together, with a 5 % derate, early and late, on cells and nets. Sign-off runs the script as
the bench `flow` (no corners, about 45 s on two cores); `make logic` runs it into
`build/logic` and draws the routed block with KLayout.

| pin | timing at the pins (constraint.sdc) |
|---|---|
| LD | clock, period 10 ns at least |
| G[3:0] | stable from 1 ns before to 0.5 ns after LD rises (300 ps of bit skew and 700 ps spare), 100 ps edges |
| por_n | asynchronous, released with LD low; the release reaches every register within 2 ns |
| therm[71:0] | settled within 2 ns of LD's rising edge, 20 fF load each |

The block has no path from register to register, so its timing is these pin budgets and
the period bounds nothing else. The least setup time of G that the routed block meets lies
between 0.3 ns (setup slack -0.108 ns) and 0.5 ns (0.046 ns).

Synthesis merges equal registers, so the 72 outputs come from 15 flops (sg13g2_dfrbpq_1),
one per code threshold, with buffers for the fanout. The block is 124 cells on a die of
102.75 µm square (`doc/vga_decoder_layout.png`). The figures below are from
`signoff sim signoff/celsiusflat_vga.toml flow`, read from the flow's own reports of that
run:

| figure | value | read from |
|---|---|---|
| setup_slack_ns | 0.457 (slow) | finish__timing__setup__ws of `logs/.../6_report.json` (worst slack of both corners, extracted) |
| hold_slack_ns | 0.323 (fast) | finish__timing__hold__ws of the same file |
| violations | 0 | entries of `reports/.../5_route_drc.rpt`, plus the last "Found N net violations" of `logs/.../5_2_route.log` |
| gate_mismatches | 0 | the gate-level run below |

The flow's `make lvs` compares nothing on this platform: it exits 0 and writes "LVS not
supported on this platform" into `results/.../6_lvs.lvsdb`, because the platform's
`config.mk` leaves KLAYOUT_LVS_FILE unset. In its place the bench simulates the flow's final
netlist (`6_final.v`) on the kit's standard-cell Verilog models against the RTL in Icarus
(`benches/decoder_gates.sv`): the power-on reset, every code loaded with LD after every
code, G moving without LD, and an LD edge while the reset is held. Every output that differs
from the RTL or is unknown counts in gate_mismatches (row logic_gates, at most 0). This
checks the netlist's function, not the layout against the netlist, so `logic_lvs` stays on
`signoff/pending`.

## Model

`model/celsiusflat_vga.va` is the whole VGA as its gain law, Av = (RL/(RE + re))·(IE/IB)
with re = 2VT/IB, the diode-signal loop's emitter resistances, β, the resistors'
temperature coefficients, the input and output poles and CE's zero, the neutralising
junctions from the output into the diode node, tanh limiting of the input pair, the clamps, the followers and the output common mode. Its pins are the
transistor-level top's. The code on G is taken on LD's rising edge by a master-slave pair
of continuous tracking states for each bit (the master open while LD is below 40 % of
DVDD, the slave while it is above 60 %), since OpenVAF compiles `cross` and `transition`
wrong, and the unit table that `model/fit.tcl` reads from the RTL is applied to the code
held. The operating point holds code 0 with LD low, as after the power-on reset, and the
code on G with LD high, so the static model benches hold LD high; the register clears
while DVDD is below 0.8 V. OpenVAF compiles the model into `build/model/` as part of
`make all`. Each of the model benches (`model`, `model_temp`, `model_eye`, `model_ld`)
first runs `model/fit.tcl` in its own run folder: it
simulates the resistors (read from the netlist that sign-off gives, so the extracted
core's), a unit's currents and drain capacitance, the followers and the core at codes 0,
8 and 15 at -40, 27 and 125 C of the corner's process, and writes one parameter set with
its temperature coefficients. `model` then compares the model's gain at every code with
the gain bench's at those three temperatures (row model_gain), `model_temp` sweeps the
model alone from -40 to 125 C in 5 C steps at three supplies (row model_drift), and
`model_eye` drives it with a 10 Gb/s PRBS7 at code 15 for 400 mVppd out, its drive
corrected once by a short transient of eight-bit runs (`benches/prbs7.tcl`, folded by
`meas/eye.tcl`). `model_ld` loads codes on LD through
skewed G edges, with G moving again while LD is low, and compares the gain after each
load with the model's static gain at that code (rows model_ld_hold and model_ld_step).
LD must stay high for about 0.2 ns, and G must settle about 0.2 ns before LD reaches 40 %
of DVDD. The bench `eye` drives the same PRBS7 through the transistors at each corner.

## Tools

The project needs ngspice 45 with XSPICE and its Icarus co-simulation (d_cosim), Icarus
Verilog, xschem, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`, for the
kit's PCells), the OpenROAD flow scripts with yosys (read_slang built in) and OpenROAD
(`$FLOW_HOME`), OpenVAF (the model), Tcl 8.6 with tcltest, GNU make, gnuplot and
tcllib (only for `make datasheet`), the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off tool. `make` and `.ci/run` stop with a message naming a
missing tool. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; today
`signoff/celsiusflat_vga.toml` ends SIGNOFF OPEN, with every open item on
`signoff/pending`.

## Status

What is open is listed, with its reason, in `signoff/pending`, which CI prints. Design
failures met so far are in `doc/design-notes.md`; the design review's findings and the
second review's cases, each with its test and status, are in `doc/design_review.rst`.
The crossings' table is `doc/crossings.md`.

## Repository

```
xschem/    leaf schematics and symbols        netlist/  their netlists (make netlist)
spice/     converter and top (SPICE)          rtl/      the decoder (SystemVerilog)
model/     Verilog-A model and its fit
benches/   ngspice decks and bench scripts    meas/     Tcl measurement scripts, tests/
flow/      netlisting, flattening, sim runner signoff/  sign-off configurations, limits, pending
flow/logic the decoder's OpenROAD flow
layout/    the core's layout script (Magic)   tests/    planted faults (tests/cases/faults)
doc/       design notes, review table, crossings, the core's and the logic's pictures
```
