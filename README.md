# celsiusflat-vga

A differential variable-gain amplifier IP for the receive path of a 10 Gb/s optical
link on IHP SG13G2, between the TIA and the limiting stage: sixteen gain codes from 0 to
16 dB, held within ±0.6 dB from -40 to 125 C and 2.375 to 2.625 V. The gain cell is a
Gilbert gain cell of npn13G2 with its diode pair tied to the supply, so the gain is a
resistor ratio times a current ratio, Av = (RL/(RE + re))·(IE/IB); a 4-bit code sets
IE/IB as a ratio of 50 µA unit sinks.

This is the first cut: the whole VGA at transistor level with its decoder, simulated at
every corner of the specification. Nothing is drawn yet; the model is not built yet (see
"Status").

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
 G[3:0] ─► decoder ─► 72-bit thermometer ─► converter: 128 main units (IE | IB/2, IB/2),
 (DVDD)   (SystemVerilog,                    86 replica units (IX | dump)
           d_cosim + Icarus)
 IREF ──► bias: VBN (unit sinks), VSW (switch level), VBB (balance pair, dump), VBF (followers)
```

| block | file | what |
|---|---|---|
| vga_core | xschem/vga_core.sch over vga_input.sch, vga_gaincell.sch | input pair (Nx=8) with one degeneration resistor (rppd + rhigh + rppd) and CE between the emitters; diode and signal pairs (2 x Nx=10 per side); balance pair; RL 220 Ω rppd; neutralising caps; catch clamps |
| vga_unit | xschem/vga_unit.sch | one 50 µA unit: two 25 µA halves, sink, switch pair and drivers on the VSW rail |
| vga_ctrl | spice/vga_ctrl.spice (written by spice/vga_ctrl.tcl) | decoder instance, wired groups and the 144 steered unit instances |
| vga_follower | xschem/vga_follower.sch | emitter followers (Nx=2), shared 200 Ω collector resistor, sg13_hv_nmos tails of 2 mA |
| vga_bias | xschem/vga_bias.sch | from the 100 µA IREF: VBN, VSW, VBB, VBF, start-up |
| vga_decoder | rtl/vga_decoder.sv | code to thermometer through a 16-entry table (synthesisable) |
| top | spice/celsiusflat_vga.spice | the blocks and estimated wire loads, split inside/outside the core |

## Results

RESULTS_TABLE

## Commands

On a fresh machine with the tools below, from the project root:

    make sim CORNER=typ     # the main job: the whole VGA, gain of every code and AC sweep of every code
    make test               # the tests: tcltest of meas/, the decoder bench, and the sign-off run

Also: `make sim CORNER=slow TEMP=-40 VDD=2.375` (one corner; CORNER is typ, slow or
fast), `make mc` (output offset at code 15 over 30 fixed mismatch seeds),
`make bench BENCH=vce CORNER=fast TEMP=125` (one bench at one corner), `make netlist`
(xschem netlists of the leaf cells), `make rtl` (the decoder for Icarus).
`make layout`, `make drc lvs pex`, `make model` and `make datasheet` are named by the
specification and are not built yet: they stop with a message (see "Status").

## Tools

The project needs ngspice 45 with XSPICE and its Icarus co-simulation (d_cosim), Icarus
Verilog, xschem, Tcl 8.6 with tcltest, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`,
and `signoff`, the project's sign-off tool. `make` stops with a message naming a missing
tool. Only a `signoff run signoff/celsiusflat_vga.toml` whose last line is SIGNOFF PASS
is signed off; today it ends SIGNOFF OPEN, with every open item on `signoff/pending`.

## Status

What is open is listed, with its reason, in `signoff/pending`, which CI prints. Design
failures met so far are in `docs/design-notes.md`; the design review's findings and the
second review's cases, each with its test and status, are in `docs/design-review.md`.

## Repository

```
xschem/    leaf schematics and symbols        netlist/  their netlists (make netlist)
spice/     converter and top (SPICE)          rtl/      the decoder (SystemVerilog)
benches/   ngspice decks and bench scripts    meas/     Tcl measurement scripts, tests/
flow/      netlisting, flattening, sim runner signoff/  sign-off configuration, limits, pending
docs/      design notes, review table
```
