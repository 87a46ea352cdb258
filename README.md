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

From `.ci/run` on a clean clone of commit 35819c3 (2026-12-27), on this machine's eight
cores with nothing else running: 56 minutes (3,366 s) for the whole of CI, exit 0. Later
commits change documents only. `signoff run signoff/celsiusflat_vga.toml` ended SIGNOFF
OPEN (every failure on `signoff/pending`) in 3,331 s, and `signoff run
signoff/vga_core.toml`, run beside it, ended SIGNOFF PASS in 235 s. The table is
`build/signoff/celsiusflat_vga/spec/table.md` of that run, copied as it was written; but
for the start-up VCE row's text it is the same to the letter as the table of the two-core
run of c2bb00b (`taskset -c 0,1`, 185 minutes, over CI's 120 on two cores:
`signoff/pending`, ci_time_two_cores; design notes, "CI time"). The core (vga_core) is
simulated from its extraction at every corner and sample, the other blocks from their
schematics; sign-off writes "on the schematic" for any run that holds a schematic block.
"Where" is the worst corner, or the worst of 30 mismatch samples at typ. The gain, step
and drift rows are the small-signal gain at 100 MHz, above the HBTs' thermal corner (about
30 MHz); at DC the lowest code's drift at the slow process is over 0.6 dB. The start-up
VCE row holds with the startup bench's reference, a PMOS mirror on VCC whose current lies
below 100 µA at the slow corners (the datasheet gives it by corner); a 100 µA reference
that follows VCC's ramp takes the output followers' VCE above 1.5 V during power-up,
failing the row. The datasheet, `doc/datasheet.md`, is written from the same run by `make
datasheet`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Maximum gain (highest code) | at least 16 | 16.787 | dB | slow_cold | 16.787 | 17.937 | met on the schematic |
| Minimum gain (lowest code) | at most 2 | 1.2355 | dB | fast_hot | -0.12653 | 1.2355 | met on the schematic |
| Largest step between adjacent codes | at most 1.5 | 1.2979 | dB | slow_cold | 1.2318 | 1.2979 | met on the schematic |
| Smallest step between adjacent codes (monotonic) | at least 0 | 0.87702 | dB | fast_hot | 0.87702 | 0.95137 | met on the schematic |
| Gain at every code against its 27 C, 2.5 V value, -40 to 125 C, 2.375 to 2.625 V | at most 0.6 | 0.53785 | dB | slow_cold | 0.40301 | 0.53785 | met on the schematic |
| -3 dB bandwidth at maximum gain | at least 5 | 5.1295 | GHz | slow_hot | 5.1295 | 10.993 | met on the schematic |
| THD at 400 mVppd differential output, 1 GHz, maximum gain | at most -40 | -45.238 | dB | slow_hot | -52.639 | -45.238 | met on the schematic |
| Input-referred noise at 1 GHz, maximum gain, source excluded | at most 10 | 4.9922 | nV/rtHz | slow_hot | 3.5901 | 4.9922 | met on the schematic |
| Supply power at any code | at most 60 | 39.008 | mW | typ | 39.008 | 39.008 | met on the schematic |
| Largest VCE of any npn13G2, with signal | at most 1.5 | 1.4497 | V | fast_cold | 1.088 | 1.4497 | met on the schematic |
| Maximum gain (highest code), typical corner | at least 16 | 17.374 | dB | typ | 17.374 | 17.374 | met on the schematic |
| Minimum gain (lowest code), typical corner | at most 2 | 0.47135 | dB | typ | 0.47135 | 0.47135 | met on the schematic |
| Largest step between adjacent codes, typical corner | at most 1.5 | 1.2553 | dB | typ | 1.2553 | 1.2553 | met on the schematic |
| Smallest step between adjacent codes, typical corner | at least 0 | 0.94858 | dB | typ | 0.94858 | 0.94858 | met on the schematic |
| Start-up of the bias and the output common mode after both supply orders | at most 10 | 0.59468 | us | slow_hot | 0.18969 | 0.59468 | met on the schematic |
| Maximum gain over mismatch | at least 16 | 17.242 | dB | typ sample 12 | 17.242 | 17.514 | met on the schematic |
| Minimum gain over mismatch | at most 2 | 0.63816 | dB | typ sample 28 | 0.28799 | 0.63816 | met on the schematic |
| Largest step over mismatch | at most 1.5 | 1.2693 | dB | typ sample 15 | 1.2427 | 1.2693 | met on the schematic |
| Smallest step over mismatch (monotonic) | at least 0 | 0.93823 | dB | typ sample 13 | 0.93823 | 0.95606 | met on the schematic |
| Verilog-A model against the transistors, gain at every code | at most 0.5 | 0.11126 | dB | slow_cold | 0.051998 | 0.11126 | met on the schematic |
| Model alone: gain at every code, -40 to 125 C in 5 C steps, against its 27 C value | at most 0.6 | 0.52214 | dB | slow_cold | 0.3728 | 0.52214 | met on the schematic |
| Output offset, untrimmed (sigma over mismatch) | no limit | 60.978 | mV | typ, sigma of 30 samples | 60.978 | 60.978 | measured on the schematic (stretch) |
| Area of the drawn gain-cell core | no limit | 12424 | um2 | the bounding box of vga_core | 12424 | 12424 | measured (stretch) |
| Model alone: eye height, 10 Gb/s PRBS7, maximum gain | no limit | 399.35 | mV | typ | 388.44 | 399.99 | measured on the schematic (stretch) |
| Model alone: eye width, 10 Gb/s PRBS7, maximum gain | no limit | 0.95688 | UI | typ | 0.91732 | 0.98813 | measured on the schematic (stretch) |
| -3 dB bandwidth at maximum gain, extracted core | at least 8 | 5.1295 | GHz | slow_hot | 5.1295 | 10.993 | missed on the schematic (stretch) |
| Gain held within 0.3 dB over temperature and supply | at most 0.3 | 0.53785 | dB | slow_cold | 0.40301 | 0.53785 | missed on the schematic (stretch) |
| Codes loaded with LD through skewed G edges whose decoder outputs differ from the code map | at most 0 | 0 | codes | typ | 0 | 0 | met |
| Decoder outputs that are X, Z or other than code 0's pattern after the power-on reset, before any LD edge | at most 0 | 0 | outputs | typ | 0 | 0 | met |
| Worst setup slack of the routed logic, slow and fast corners, 5 % derate | at least 0 | 0.45713 | ns | typ | 0.45713 | 0.45713 | met |
| Worst hold slack of the routed logic, slow and fast corners, 5 % derate | at least 0 | 0.32342 | ns | typ | 0.32342 | 0.32342 | met |
| Routing and antenna violations of the routed logic | at most 0 | 0 | count | typ | 0 | 0 | met |
| Smallest VCE of the signal and balance pairs at 400 mVppd out, codes 0 and 15 | at least 0.45 | 0.42773 | V | slow_hot | 0.42773 | 0.90641 | missed on the schematic |
| Output level of the thd run, 400 mVppd differential within 2 % | at least 392, at most 408 | 398.62 | mVppd | slow_hot | 398.62 | 400.74 | met on the schematic |
| THD at code 0, 400 mVppd differential out, 1 GHz | at most -40 | -49.499 | dB | fast_cold | -52.217 | -49.499 | met on the schematic |
| Output level of the code-0 thd run, 400 mVppd differential within 2 % | at least 392, at most 408 | 396.43 | mVppd | slow_hot | 396.43 | 399.92 | met on the schematic |
| Maximum gain (highest code), input common mode 0.1 V low | at least 16 | 16.798 | dB | slow_cold | 16.798 | 16.798 | met on the schematic |
| Minimum gain (lowest code), input common mode 0.1 V low | at most 2 | -0.10794 | dB | slow_cold | -0.10794 | -0.10794 | met on the schematic |
| Largest step between adjacent codes, input common mode 0.1 V low | at most 1.5 | 1.2972 | dB | slow_cold | 1.2972 | 1.2972 | met on the schematic |
| Smallest step between adjacent codes, input common mode 0.1 V low | at least 0 | 0.90826 | dB | slow_cold | 0.90826 | 0.90826 | met on the schematic |
| Maximum gain (highest code), input common mode 0.1 V high | at least 16 | 16.778 | dB | slow_cold | 16.778 | 16.778 | met on the schematic |
| Minimum gain (lowest code), input common mode 0.1 V high | at most 2 | -0.14097 | dB | slow_cold | -0.14097 | -0.14097 | met on the schematic |
| Largest step between adjacent codes, input common mode 0.1 V high | at most 1.5 | 1.2984 | dB | slow_cold | 1.2984 | 1.2984 | met on the schematic |
| Smallest step between adjacent codes, input common mode 0.1 V high | at least 0 | 0.90884 | dB | slow_cold | 0.90884 | 0.90884 | met on the schematic |
| Smallest VCE of the signal and balance pairs under 400 mVppd-in overdrive | at least 0.3 | 0.12901 | V | slow_hot | 0.12901 | 0.52488 | missed on the schematic |
| Output level of the vce bench's 400 mVppd-out window, code 0 | at least 392, at most 408 | 399.86 | mV | fast_cold | 399.86 | 399.95 | met on the schematic |
| Output level of the vce bench's 400 mVppd-out window, code 15 | at least 392, at most 408 | 399.95 | mV | slow_hot | 399.95 | 400.01 | met on the schematic |
| Smallest VCE of the output followers, with signal and overdrive | at least 0.3 | 0.31209 | V | fast_hot | 0.31209 | 0.45928 | met on the schematic |
| Recovery after a 400 mVppd-in overdrive burst, to within 10 % of the small-signal output | at most 1 | 0.21 | ns | slow_hot | 0.09 | 0.21 | met on the schematic |
| Highest drain voltage (VDS) of the follower tails (sg13_hv_nmos), with signal and overdrive | at most 3.3 | 1.5249 | V | fast_hot | 1.1225 | 1.5249 | met on the schematic |
| Highest VDS of the unit switches (sg13_lv_nmos), with signal and overdrive | at most 1.32 | 1.0561 | V | fast_hot | 0.5018 | 1.0561 | met on the schematic |
| Peaking of the gain at the highest code | at most 1 | 2.9743 | dB | slow_cold | 0.66565 | 2.9743 | missed on the schematic |
| Largest peaking of the gain over codes 0, 8 and 15 | at most 2 | 2.9743 | dB | slow_cold | 0.66565 | 2.9743 | missed on the schematic |
| Steered units after start-up with G and LD floating, VCC first (code 0's count) | at least 3, at most 3 | 3 | units | typ | 3 | 3 | met on the schematic |
| Steered units after start-up with G and LD floating, DVDD first (code 0's count) | at least 3, at most 3 | 3 | units | typ | 3 | 3 | met on the schematic |
| Steered units after start-up with G and LD floating, DVDD ramped over 100 us (code 0's count) | at least 3, at most 3 | 3 | units | typ | 3 | 3 | met on the schematic |
| Largest VCE of any npn13G2 during start-up, both supply orders and the slow DVDD ramp, with the bench's PMOS-mirror reference (below 100 uA at the slow corners) | at most 1.5 | 1.4781 | V | fast_cold | 1.054 | 1.4781 | met on the schematic |
| Output common mode's kick when code 0 lands on DVDD's arrival, VCC first and on the slow DVDD ramp | no limit | 21.925 | mV | typ | 19.021 | 24.041 | measured on the schematic (stretch) |
| Gain cell's current gain against IE/IB, code 15 | no limit | -1.2646 | dB | typ | -1.8794 | -0.87562 | measured (stretch) |
| Gain cell's current gain against IE/IB, code 0 | no limit | 0.38028 | dB | typ | 0.2026 | 0.65472 | measured (stretch) |
| Outputs of the routed logic's netlist that differ from the RTL or are unknown, every code loaded with LD after every code, and the power-on reset | at most 0 | 0 | outputs | typ | 0 | 0 | met |
| Circuits, nets, devices, pins and cells of the routed logic's layout that do not match its netlist (kit's KLayout LVS) | at most 0 | 0 | items | typ | 0 | 0 | met |
| Gain settling to 0.1 dB after a code step loaded on LD (0-15-0, 7-8-7), 1 GHz at 400 mVppd out | at most 5 | 3.2 | ns | slow_hot | 1.7 | 3.2 | met on the schematic |
| Largest peak of the output common mode after a code step loaded on LD (0-15-0, 7-8-7), no signal | at most 50 | 489.5 | mV | slow_cold | 360.24 | 489.5 | missed on the schematic |
| Output level of the code-step run at code 15, 400 mVppd within 2 % | at least 392, at most 408 | 397.46 | mV | slow_hot | 397.46 | 401.8 | met on the schematic |
| Output level of the code-step run at code 8, 400 mVppd within 2 % | at least 392, at most 408 | 401.1 | mV | slow_cold | 399.42 | 401.1 | met on the schematic |
| Transistors: eye height, 10 Gb/s PRBS7, maximum gain | no limit | 394.01 | mV | typ | 362.73 | 396.74 | measured on the schematic (stretch) |
| Transistors: eye width, 10 Gb/s PRBS7, maximum gain | no limit | 0.92631 | UI | typ | 0.89812 | 0.96046 | measured on the schematic (stretch) |
| Settled level of the transistors' eye, 400 mVppd differential within 2 % | at least 392, at most 408 | 398.78 | mVppd | slow_hot | 398.78 | 400.2 | met on the schematic |
| Settled level of the model's eye, 400 mVppd differential within 2 % | at least 392, at most 408 | 399.47 | mVppd | slow_hot | 399.47 | 399.99 | met on the schematic |
| Model: largest gain change while G moves without an LD edge | at most 0.01 | 3.5951e-07 | dB | typ | 9.0173e-08 | 3.5951e-07 | met on the schematic |
| Model: gain after each code loaded on LD against its static gain at that code | at most 0.1 | 1.1e-08 | dB | typ | 9e-09 | 1.1e-08 | met on the schematic |

The drawn core alone, `signoff run signoff/vga_core.toml` in the same CI run: SIGNOFF PASS,
with DRC clean, LVS matched and capacitance extraction, at the five corners of the locked
limits; area 12,424 µm² with the neutralising dummy rows. Its table
(`build/signoff/vga_core/spec/table.md`):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB bandwidth of the core alone at code 15, followers' input as load | at least 4.4 | 4.7033 | GHz | slow_hot | 4.7033 | 10.049 | met |
| Gain of the core alone at code 15 and 100 MHz, followers' input as load | at least 16.3 | 16.794 | dB | slow_hot | 16.794 | 17.933 | met |
| Loop current gain at code 15, drawn core with its legs against the schematic | at most 0.1 | 0.09635 | dB | slow_cold | 0.0628 | 0.09635 | met |
| Loop current gain at code 0, drawn core with its legs against the schematic | at most 0.1 | 0.04093 | dB | slow_cold | 0.02451 | 0.04093 | met |
| Worst current over the kit's DC limit of any via array or strap of the core's DC connections, codes 0 and 15 | at most 0.5 | 0.499 | ratio | fast_hot | 0.4716 | 0.499 | met |
| Fewest cuts of any via array on the core's DC connections | at least 2 | 2 | cuts | typ | 2 | 2 | met |
| Series wiring of each RL segment's taps at the kit's high corner, share of the segment | at most 0.5 | 0.449 | % | fast_cold | 0.3676 | 0.449 | met |
| Series wiring of each RE segment's heads at the kit's high corner, share of the segment | at most 0.5 | 0.4405 | % | fast_cold | 0.3674 | 0.4405 | met |
| Drop of RL's common VCC feed at the kit's high corner, codes 0 and 15 | at most 5 | 1.382 | mV | fast_hot | 1.305 | 1.382 | met |

The models configuration's faults check caught its three planted faults (839 s): the
followers' collector resistor at its first-cut value by vce_max, RL in rsil by
model_drift, and the power-on reset preset to code 15 by logic_reset. The core's caught
its two: one Via3 cut in RL1a's tap by em_ratio_max, RL drawn short by core_gain.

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
