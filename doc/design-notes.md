# Design notes

Each design failure met while building celsiusflat-vga: what failed, its cause, and the
fix. Figures name the run that made them (`make bench` or `flow/sim.sh` runs at one
corner unless said otherwise; the sign-off run is named where it is used).

## First cut

### Gain cell: the loop's emitter resistance takes gain at code 15
- Failed: with D and QS at 3 x Nx=10 per side and an 8-emitter input pair, code 15 at
  IB = 1.0 mA gave 16.2 dB at typ where the ideal law gives 17.8 dB (core alone, ideal
  tails, a 100 MHz AC run).
- Cause: the ohmic emitter resistance in the diode-signal loop, the input pair's own
  emitter resistance in series with RE, and base current taken from the diode nodes
  (design review DR1). The loop bench prints the loop's own share at the code map's IB:
  loop_db_c15 = -1.16 dB and loop_db_c0 = +0.41 dB (loop bench, typ).
- Fix: the code map sets IB at code 15 lower (0.8 mA, 16 units) and was chosen from the
  simulated gains, not from the ideal law.

### Gain cell: wide devices cost the bandwidth
- Failed: with D and QS at 3 x Nx=10 per side, CE 7 um square and the neutralising caps
  4 um square, the -3 dB bandwidth at code 15 was 2.0 GHz at typ and 1.4 GHz at slow_hot
  (core with followers, ideal tails).
- Cause: the signal pair's Cmu, seen about 18 times at the diode node, was not cancelled
  (design review DR4), and the signal pair's collector capacitance loads RL.
- Fix: D and QS at 2 x Nx=10 per side (3 gave 0.3 dB more gain), neutralising caps 5.3 um
  square and CE 10.5 um square, chosen on a grid run at slow_hot (bandwidth) and
  fast_cold (peaking): 6.2 GHz at slow_hot and no peaking there, 1.1 dB of peaking at
  fast_cold, code 15, core with ideal tails.

### Degeneration share of rhigh
- Failed: with 2RE of rppd 123 ohm and rhigh 80 ohm, code 15 fell 0.41 dB from 27 to
  125 C at typ (core alone, ideal tails).
- Cause: re = 2VT/IB, +3333 ppm/K, is 30 % of RE + re at the smallest IB.
- Fix: rhigh share raised to about 0.45 of 2RE (rppd 2 x 58 ohm, rhigh about 100 ohm):
  code 15 then moves -0.29 dB and code 0 +0.26 dB from 27 to 125 C in the same run.
  The ends of the code range drift in opposite directions (re against the loop term),
  so no single share flattens both.

### Decoder in ngspice: one co-simulation per process, no outputs at an operating point
- Failed: a gain deck that altered the code pins and ran one AC analysis per code gave
  the same gain at all 16 codes; the log said "This VVP simulation has already run and
  can not be reused". An AC run at code 15 gave code 0's gain.
- Cause: Icarus runs once per ngspice process, and d_cosim moves its outputs only as
  transient time advances (its outputs start at 0 and stay there through an operating
  point).
- Fix: benches that need several codes step the code inside one transient (gain, power,
  vce). Benches that need an operating point at one code (ac, noise, mc) run through
  benches/fixed_code.sh: the decoder alone through d_cosim at that code, then the deck
  with its outputs as fixed sources.
- Also: ngspice lower-cases the Icarus file's path and does not expand $ROOT in it;
  flow/sim.sh writes one flat deck and links the file into the run folder, as sign-off
  does.

### Decoder: Icarus moves at most 32 bits per port
- Failed: with the thermometer as one 64-bit port, bits 32 and up stayed 0.
- Cause: ngspice's Icarus link carries one 32-bit word per port.
- Fix: vga_decoder_cosim, an Icarus-only wrapper, splits the 72-bit thermometer into
  ports of 8, 32 and 32 bits; it is still one d_cosim output vector. Icarus 13 has no
  array parameters, so the code map is one flat vector.

### Follower VCE under overdrive
- Failed: vce_follower_v = 1.56 V at typ (vce bench), over the 1.5 V limit, with the
  followers' collector resistor at 125 ohm (0.5 V drop).
- Cause: under the 400 mVppd-in overdrive the heavy-side output drops about 0.43 V
  (the catch clamps' half swing) while the followers' collector node stays put.
- Fix: RC raised to about 175 ohm (0.7 V drop): 1.38 V at typ, but 1.55 V at slow_cold;
  then to about 200 ohm (0.8 V drop): 1.46 V at slow_cold (vce bench through flow/sim.sh),
  while the followers keep about 0.65 V of VCE at slow_hot.

### Operating point at 125 C and 2.625 V
- Failed: the whole VGA's operating point failed gmin and source stepping at fast,
  125 C, 2.625 V (core and converter together; each alone converged).
- Cause: the emitter nodes sit about 0.2 V above their typical place and the 144 unit
  instances start far from it.
- Fix: starting guesses (.nodeset) in the bench fixture, written from the supply.

### Unit current against its drain voltage
- Failed: a unit's current moves 1.6 to 9.3 % from 0.35 to 1.0 V on its drain over the
  corners (unit bench of the block's helper run; the architecture budgets < 0.2 %).
- Cause: the w=4u l=2u sink is only just saturated at its 0.25 V drain, and the l=0.13u
  switch gives little cascode gain, so the unit's output resistance is 1 to 4 Mohm.
- Not fixed in the first cut. What matters for the gain is the difference between the IE
  and IB tail voltages (0.94 V against 0.83 V at typ), about 0.5 % of the ratio, 0.04 dB;
  and IX against IB (0.86 against 0.83 V). Listed on signoff/pending.

### Bias block (from its first cut)
- The bias latched off at slow_cold at power-up (vsw 0.15 V): its cascode gate is made
  downstream of the reference, so the all-off state is stable. Fix: a three-device
  start-up branch.
- The vsw generator's PMOS current copy came out of saturation at slow, 2.375 V. Fix: a
  wider hv follower and matched diode.
- The first follower tail gave 1.6 mA, not 2: unequal finger widths and channel-length
  modulation at l=0.5u. Fix: 20 fingers of the bias diode's own 6u/1u finger.
- Nx=1 followers were rejected: their peak-fT current, 1.8 mA at 125 C, is below 2 mA.

### Catch clamps: a design choice, and what it leaves open
- The architecture plans clamps referenced to a replica of the quad's emitter node. The
  first cut uses an anti-parallel pair of diode-connected Nx=1 npn13G2 between op and
  on: the load current is the same at every code, so the outputs' common mode holds and
  a differential clamp bounds both sides; it needs no clamp level from the bias.
- What it leaves open: it bounds each side to about ±0.4 V about the common mode, one
  VBE, which does not track the quad's emitter node. Under the 400 mVppd-in overdrive at
  code 15 the quad's smallest VCE falls to 0.21 V at fast_hot and 0.18 V at slow_hot
  (vce bench), under the 0.3 V that design review DR7 asks. Clamps of Nx=4 (a lower VBE
  at the clamped current) took about 45 mV off the swing at slow_cold but cost about
  0.9 GHz at slow_hot (both with CN 5.0 um; vce and ac benches).
- Third attempt, the plan's clamp: catch clamps K3 and K4 (Nx=1, collectors on VCC) hold
  each output at VK - VBE, where the bias block makes VK from a replica of the quad's
  emitter node (a diode and a signal device at 50 uA each over a unit-style sink) raised
  by 0.38 V in a 7.5 kohm margin resistor and one VBE; the differential pair K1/K2 stays
  as the bound on the rising side. Under the 400 mVppd-in overdrive at code 15 the
  quad's smallest VCE rose from 0.124 V (VK tied to VBB) to 0.187 V at slow_hot, and it
  is 0.203 V at fast_hot, 0.35 V at typ and 0.42 to 0.52 V cold (vce bench, sign-off
  run of 0559870). Still under 0.3 V hot. The margin sets the trade: a smaller one
  (l = 26 um) gave 0.17 V on the quad and 0.33 V on the light side's follower at
  slow_hot, a larger one (32 um) 0.20 V and 0.30 V, since the rising output, one VBE
  above the held one, climbs towards the followers' collector node. With the kept
  29 um the followers' smallest VCE is 0.296 V at fast_hot, under the project's 0.3 V
  (0.304 V with VK tied to VBB). The recovery after the burst is 0.07 to 0.12 ns at
  every corner, against the project's 1 ns.
- Taken out again: with the clamp level in place, gain samples 5 and 11 (typ, schematic)
  found no operating point by gmin or source stepping, while with VK tied to VBB the same
  decks converged in 9 s. Guesses for VK and the replica's nodes, or for the outputs, did
  not help. A clamp that leaves the operating point this hard to find is not kept: the
  bias block is back to its first cut, K3 and K4 stay drawn with their bases on VBB,
  where they stay off, and quad_vce_overdrive stays on signoff/pending at 0.124 V
  (slow_hot).

### Balance pair's VCE under overdrive
- Failed: vce_balance_pair_v = 1.51 V at slow_cold (vce bench), over 1.5 V; later, in
  the sign-off run of the first cut, 1.52 V at fast_cold (vce_max).
- Cause: on the light side under overdrive the load carries only IX/2, so op rises by
  the clamp's half swing while the balance pair's emitters sit at VBB - VBE.
- Two attempts went the wrong way, both from taking VBB = VCC - VBE backwards: a 60 mV
  drop under the VBB diode (1.56 V at slow_cold), then more current in the diode,
  300 µA and 1 mA (1.52 and 1.56 V at fast_cold); each lowered VBB.
- Fix: the VBB diode is Nx=8 at 100 µA: its smaller VBE raises VBB about 40 mV. Then
  vce_balance_pair_v = 1.45 V at fast_cold and 1.37 V at slow_cold, and the code step
  inside the vce bench stays under 1.5 V too (1.46 V at fast_cold); the quad's smallest
  VCE at slow_hot stays 0.47 V, set by the signal pair (vce bench through flow/sim.sh).

### Bandwidth against peaking
- The neutralising caps and CE pull the slow_hot bandwidth and the fast_cold peaking
  the same way (ac bench at code 15 through signoff sim):
  CN 5.3 um, CE 10.5 um: 6.0 GHz at slow_hot, 2.2 dB of peaking at fast_cold;
  CN 5.1 um, CE 10.5 um: 5.5 GHz, 1.6 dB (kept);
  CN 5.0 um, CE 10.5 um: 5.3 GHz, 1.3 dB;
  CN 5.0 um, CE 9.5 um: 4.95 GHz, 0.86 dB.
- The locked bandwidth row comes first, so the project's peaking row (≤ 1 dB, design
  review DR4) is missed at fast_cold and typ and listed on signoff/pending. The next
  levers are the output node's own capacitance (the signal pair's collector, the clamps)
  and a smaller spread of the neutralisation against the HBT corners. On the drawn core
  the caps were set again twice (attempts 4 and 5 under "Drawn core: failures met"); they
  are 5.65 um now.

- The MIM neutralisation's spread over the five corners comes with temperature, not process:
  the corners move the MIM and the HBTs' junctions together (cap wcs 1.10, hbt wcs cjc 1.13),
  while the bandwidth at one process corner halves from cold to hot (9.99 GHz at slow_cold,
  5.15 GHz at slow_hot). The signal pair's VCB moves with VBE. At code 15, V(op) - V(dn)
  is +0.029 V at typ, +0.055 V at slow_cold, -0.162 V at slow_hot, +0.168 V at fast_cold and
  -0.064 V at fast_hot (operating point of the ac deck, signoff sim of commit 057056c), so
  the signal devices' base-collector junctions are forward by up to 0.16 V at the hot corners.
- CN is now made of the base-collector junctions of dummy npn13G2 (CN1a to CN2c, three
  Nx=9 a side): collector on the output, base on the opposite diode node, emitter open. Each
  junction sits at the VCB of the signal device it cancels, so CN follows Cmu over the HBT
  corners and with temperature. Its collector-substrate capacitance (about 17 fF a side)
  sits on the output. The other orientation puts it on the diode node but inverts the bias,
  so CN grows when Cmu shrinks (3.18 dB at slow_cold for 5.07 GHz at slow_hot, below). A
  junction from op to dn can be reverse-biased at every corner in neither orientation,
  because V(op) - V(dn) changes sign between the cold and hot corners. The kept one is
  forward by up to 0.16 V at slow_hot, the bias of the signal device beside it. Under swing
  it moves by the output's swing less the diode node's, and the signal device by their sum.
- Attempts, whole VGA, ac bench at code 15 on the extracted core (signoff sim, --samples 0).
  Rows marked "deck" replace the MIM lines of the extraction's run deck by device lines and
  were not drawn (extraction of 057056c, for the last row of 8295d2d):

  | CN | slow_hot bw | slow_hot pk | slow_cold pk | fast_cold pk | typ pk | fast_hot pk |
  |---|---|---|---|---|---|---|
  | MIM 5.65 um (057056c) | 5.15 GHz | 0.30 dB | 3.20 dB | 2.26 dB | 1.59 dB | 0.14 dB |
  | 4 x Nx=5, deck | 4.05 GHz | 0 | 0.90 dB | 0.28 dB | 0.08 dB | 0 |
  | 5 x Nx=5, deck | 4.83 GHz | 0.25 dB | 1.97 dB | 1.25 dB | 0.85 dB | 0.08 dB |
  | Nx 10+10+7, deck | 5.15 GHz | 0.61 dB | 2.53 dB | | | |
  | Nx 10+10+7, collector on the diode node, deck | 5.07 GHz | 0.37 dB | 3.18 dB | | | |
  | 3 x Nx=9 drawn, emitter on base | 5.15 GHz | 0.96 dB | 3.05 dB | 2.47 dB | 1.85 dB | 0.74 dB |
  | 3 x Nx=9 drawn, emitter open (kept, 8295d2d) | 5.13 GHz | 0.91 dB | 2.97 dB | 2.35 dB | 1.77 dB | 0.67 dB |
  | 3 x Nx=10, deck | 5.41 GHz | 1.72 dB | 3.98 dB | 3.42 dB | 2.72 dB | |

  Drawing the dummies cost about 0.45 dB at slow_cold against the deck: the wiring bench
  reads 41.6 fF on op (32.1 fF before), the dummies' own bars put 4.6 fF of fixed
  coupling between op and dn, and dp and dn gained 11 fF each. Nx=10 does not fit between
  the output strap and the ring.
- Codes 0 and 8, ac bench at those codes on the extracted core (an uncommitted copy of the
  configuration with the bench's code changed, signoff sim), MIM at 057056c against the
  kept dummies at 8295d2d:

  | Corner | code 0, MIM | code 0, dummies | code 8, MIM | code 8, dummies |
  |---|---|---|---|---|
  | typ | 2.12 dB | 1.31 dB | 1.86 dB | 1.28 dB |
  | slow_cold | 3.34 dB | 2.44 dB | 3.20 dB | 2.45 dB |
  | slow_hot | 1.25 dB | 0.60 dB | 0.87 dB | 0.52 dB |
  | fast_cold | 2.41 dB | 1.56 dB | 2.27 dB | 1.63 dB |
  | fast_hot | 0.74 dB | 0.26 dB | 0.46 dB | 0.22 dB |

- Failed (CE across the rppd parts of RE only, deck): two MIM of 17 um, ibp to md1 and md2
  to ibn, leave the rhigh share (TC1 -2300 ppm/K) unbypassed, so the boost at high
  frequency, RE over the rhigh share, grows from 1.95 at -40 C to 2.41 at 125 C. With the
  27-emitter CN it gave 0.31 dB at slow_cold but 4.38 GHz at slow_hot; with 34 emitters
  5.20 GHz, at the price of 1.59 dB at slow_hot and 2.29 dB at slow_cold. CE stays one MIM.
  A CE of junctions would need about 90 emitters between the input pair's emitters, in
  anti-parallel pairs since that junction has no DC bias, so it was not tried.
- Result: the neutralisation follows the HBTs, and the lower codes and the crossings gain
  most. The peaking row is still missed at code 15 at slow_cold (2.97 dB), fast_cold
  (2.35 dB) and typ (1.77 dB), and codes 0 and 8 reach 2.45 dB at slow_cold. The slow_hot
  bandwidth is 5.13 GHz, 2.6 % over the locked row and under the 5.5 GHz aimed at. Every
  lever tried trades about 0.5 GHz at slow_hot for each dB at slow_cold.
- Stretch (bandwidth_stretch, 8 GHz), one attempt on the deck of 8295d2d: every current
  1.5 times larger (IREF at 150 uA in place of the fixed unit ratios) with RL and every RE
  segment at two thirds of its length, which keeps IE/IB, RL/RE and the load drop. At code 15:

  | Corner | bw | peaking | gain at 100 MHz | VCC current | power |
  |---|---|---|---|---|---|
  | slow_hot, as drawn | 5.13 GHz | 0.91 dB | 16.84 dB | 15.7 mA | 37.3 mW |
  | slow_hot, currents x 1.5 | 6.96 GHz | 0.61 dB | 16.06 dB | 23.0 mA | 54.6 mW |
  | fast_cold, as drawn | 10.99 GHz | 2.35 dB | 17.94 dB | 15.6 mA | 41.0 mW |
  | fast_cold, currents x 1.5 | 15.38 GHz | 2.11 dB | 17.26 dB | 23.3 mA | 61.1 mW |

  It reaches 6.96 GHz of the 8 GHz, takes the power over the 60 mW budget at 2.625 V,
  loses 0.7 to 0.8 dB of gain (16.06 dB at slow_hot against the 16 dB row), and its
  currents would take em_ratio_max from 0.499 to about 0.75, so the straps and via arrays
  would need half as much again, with their capacitance on op and on. It was not adopted.
- CPU time of one ac run (signoff sim at one corner, decoder run included): 13 to 24 s.

### Operating point with mismatch
- Failed: in the sign-off run one mismatch sample of the mc bench (typ, sample 3) ran
  more than 13 minutes: gmin and source stepping failed and ngspice fell back to a
  transient operating point.
- Cause: the starting guesses written for code 0 on the core's nodes (emitter nodes,
  outputs) were wrong for code 15 with that sample's mismatch.
- Fix: starting guesses on the bias nodes only. Seeds 1 to 30 of the mc bench at typ
  and the operating point at all five corners then converged in seconds (flow/sim.sh).

### Output offset, untrimmed
- Seen: the output offset at code 15 spans -184 to +134 mV over seeds 1 to 30 (mc bench
  through flow/sim.sh at typ, one run per seed); there is no limit, and it is reported.
- Cause: the kit's npn13G2 mismatch is one area factor of sigma 10 % per instance,
  whatever its Nx, so a pair's VBE differs by about 3.6 mV; in the diode-signal loop that
  unbalances the output currents by about 14 % of IE/2 at code 15.
- Not fixed in the first cut; splitting D and QS into more instances, or a trim, is for a
  later stage. Listed on signoff/pending.

### Measurement scripts (meas/)
- Failed: thd.tcl's check that the time step is uniform to 1e-6 rejected a real ngspice
  transient linearised at 33.333 ps (worst deviation 2e-6). Cause: wrdata prints 9
  significant digits, so each printed time carries its own rounding. Fix: the tolerance is
  1e-6 of the step plus 1e-8 of the time; data that was not linearised is still rejected.
- Failed: bandwidth.tcl's straight line in dB against log frequency was 3.1 % off at 3
  points a decade (tcltest on a single pole). Cause: the roll-off bends near the corner.
  Fix: the benches sweep 40 points a decade (0.17 % at 20, in the same test).

### Decoder synthesis
- Failed: with the Icarus-only wrapper in the same file, yosys stopped with "Module
  'vga_decoder' not found". Cause: read_slang takes the module that nothing instantiates
  as the top. Fix: the wrapper is inside `ifdef __ICARUS__`.

### Logic flow
- Failed: with the platform's routing tracks, detailed routing of the decoder left three
  Metal3 spacing violations between VDD and output pins on the east edge (0.18 um, each
  beside a row boundary) through 32 iterations, and took 154 s of the flow's 170 s.
  Cause: the platform's Metal3 tracks have a 0.48 um pitch while rows are 3.78 um, so
  the pin placer put pins just beside the power ring's via stacks at the row ends; with
  those tracks the violations stayed at a layer adjustment of 0.3 too. Fix: Metal1 to
  Metal5 tracks on the cells' grid, 0.48 um in x and 0.42 um in y
  (`flow/logic/make_tracks.tcl`), with a layer adjustment of 0.3 and the stock die
  margin; routing is clean after two iterations, and the whole flow takes about 45 s.
- Seen: with G stable only 0.5 ns before LD at the pins, the setup slack at slow was
  0.06 ns (input buffer and decode 0.56 ns against 0.31 ns of clock tree; 0.046 ns with
  the final tracks), and -0.108 ns at 0.3 ns. The SDC asks 1 ns (300 ps of bit skew and
  700 ps spare), which leaves 0.46 ns.
- Failed: the first gate-level run counted 216 mismatching outputs, all in the three
  checks before the first LD edge. Cause: the testbench set por_n low by its declaration,
  which is no edge, so the RTL's register stayed X until LD while the gate models'
  primitives took the reset level. Fix: por_n starts unknown and falls at 1 ns.

### Routed logic's LVS
The flow's `make lvs` compares nothing on ihp-sg13g2, so the flow bench writes the routed
decoder as CDL from the final database (`write_cdl` with the standard cells' CDL as
masters) and runs the kit's KLayout LVS deck on the routed GDS against it. The deck's
runner exits 0 on a mismatch as well, so `flow/lvs_mismatches.py` counts the unmatched
circuits, nets, devices, pins and subcircuits of its cross-reference, and the bench fails
where that count and the runner's summary line disagree. On the routed decoder the count
is 0 (signoff sim of the flow bench at d7b0d7b, about 10 s); with one inverter's input
and output swapped in a copy of the CDL it was 3 (two nets and the inverter), and the
summary read FAIL.

## Device list of the drawn core

### Instance count of the diode and signal pairs
- Seen: the output offset at code 15 had a sigma of 78 mV over 30 seeds, and the largest
  step over the same seeds reached 1.48 dB (sign-off run of the first cut), 0.02 dB from
  its limit, with D and QS as 2 x Nx=10 per side.
- Cause: the kit's npn13G2 mismatch is one 10 % area draw per instance whatever its Nx,
  so the loop's imbalance falls only with the number of instances (design review DR12).
- Fix: D and QS as 4 x Nx=5 per side, the same emitter area and loop resistance. With
  the schematic netlists and vk tied to VBB, runs of the mc bench over seeds 1 to 30 at
  typ (flow/sim.sh) gave a sigma of 57 mV (mean -9 mV), against 78 mV. The ac bench at
  code 15 gave 5.44 GHz at slow_hot (5.52 GHz before) and 1.57 dB of peaking at
  fast_cold (1.6 dB before); the catch clamps K3/K4 then took it to 5.36 GHz at slow_hot
  (signoff sim). The step spread over seeds for this count is in the sign-off run named
  in the README (rows step_max_mc and monotonic_mc).

## Corners and start-up

### Gain at each code's operating point
The gain bench takes each code's gain as the small-signal gain at 100 MHz at the code's
operating point, with the decoder's 16 patterns from one Icarus run altered into one
ngspice process. It was compared once with a transient of 40 ns slots (benches/gain_tran.sp
with ts = 40n, the decoder live, the input stepped by +-10 mV in each slot and sampled
20 ns after each step, 3.6 thermal time constants), both on the schematic netlists through
flow/sim.sh:

| code | typ, AC 100 MHz | typ, 40 ns slots | fast_hot, AC 100 MHz | fast_hot, 40 ns slots |
|---|---|---|---|---|
| 0 | 0.48 dB | -0.29 dB | 1.24 dB | 0.56 dB |
| 4 | 4.93 dB | 4.45 dB | 5.73 dB | 5.30 dB |
| 8 | 9.41 dB | 9.18 dB | 10.14 dB | 9.91 dB |
| 12 | 14.07 dB | 13.99 dB | 14.51 dB | 14.40 dB |
| 15 | 17.38 dB | 17.36 dB | 17.41 dB | 17.34 dB |

The slot transient reads lower at every code, by 0.77 dB at code 0 falling to 0.01 dB at
code 15 (typ). This is not the code change's thermal tail: a DC sweep of the input by
+-2 mV at code 0 (fixed code, typ) gives -0.30 dB as well, so the slot transient sees the
static gain, in which each HBT's self-heating follows the signal. The kit's npn13G2 card
(VBIC with self-heating) does not give the same answer in ngspice's AC analysis: at code 0
it reads 1.07 dB at 100 kHz, 1.01 dB at 10 MHz and 0.48 dB at 100 MHz, while a transient
with a 2 mV sine at 100 MHz reads 0.38 dB. So the bench's 100 MHz figure is about 0.1 dB
high at code 0 against a transient at the same frequency, and the gain below the thermal
corner (about 30 MHz) lies 0.7 to 0.8 dB under it at code 0, 0.2 dB at code 8 and
nothing at code 15. The locked rows hold either way (gain_min at most 2 dB, step_max
at most 1.5 dB: 1.33 dB from the slot transient at fast_hot). The low-frequency droop at
the low codes is listed on signoff/pending as a finding with no limit: it puts a
slow tail of about 9 % on long runs of data at code 0.

### Peaking at the lower codes
The lower codes peak more than code 15, at 20 to 28 GHz. The gain bench sweeps codes 0, 8 and 15 from 100 MHz
to 40 GHz at the operating points it already finds (two swept codes took 0.64 s of AC
analysis against 0.24 s for their single points in one typ run, and no operating point
more), and row `peaking_codes` holds the largest of the three at 2 dB.
Before the neutralisation was changed it read 2.12, 1.86 and 1.59 dB at typ and 3.34,
3.20 and 3.20 dB at slow_cold for codes 0, 8 and 15 (signoff sim of the gain bench at
573fca3); code 15's figure equals the ac bench's.

### Bias loop gain
The bias loop closes only through the reference branch's cascode gate VSW.
benches/bias_loop.sh breaks it there, holds the three gates that VSW drives at a test
source, and takes the returned VSW's slope (flow/sim.sh command mode, bias block alone
with an ideal 100 uA reference): +0.0078 (-42 dB) at slow_cold and -0.18 (-15 dB) at
fast_hot, against VSW of 0.94 V and 0.75 V. The loop gain stays far from one, so the loop
needs no phase margin row.

### Quad VCE at 400 mVppd out, found at the corner
- Failed: the vce bench, now finding its drive for 400 mVppd out at each corner, reads
  0.426 V at slow_hot, code 15, against the project's 0.45 V; the first cut read 0.466 V
  with a bench that fell short of 400 mVppd at slow_hot (design review DR9).
- Cause: the operating point did not move (an operating point at slow_hot, code 15,
  through flow/sim.sh: 0.528 V on the balance pair and 0.552 V on the signal pair, against
  0.526 and 0.550 V in the first cut); the full swing takes 0.10 V off the balance pair.
- Not fixed: a lower VBB lifts the balance pair but raises its VCE under overdrive at
  fast_cold, where vce_max has 0.05 V left (above, "Balance pair's VCE under overdrive").
  Listed on signoff/pending.

### THD at code 0
At code 0 the gain is about 0.5 dB, so the input pair takes the whole 400 mVppd swing.
The thd bench at code 0 (bench `thd_c0`) gave -51.5 dB at typ (signoff sim at 7baba41).
- Failed: the drive scaled from the small-signal run gave 396.1 mVppd at typ, 1 % low,
  because the input pair compresses at that swing. Fix: the thd deck measures the
  fundamental of its distortion run and, where it is more than 1 % off 400 mVppd, runs
  once more at the drive rescaled by the miss (399.9 mVppd at typ). The rerun costs one
  7 ns transient and is skipped where the first run lands within 1 %.

### Input common mode 0.1 V high
The input pair's collectors sit one diode VBE under VCC and its bases at the input
common mode, so with the common mode at VCC - 0.75 V its base-collector junction is
forward biased by VBE - 0.75 V, whatever the supply. That is largest at slow_cold (the
highest VBE), where bench `gain_highcm` runs. Its gain rows are met there: 16.78 dB at
code 15, -0.14 dB at code 0, steps 0.91 to 1.30 dB (signoff sim at 7baba41, slow_cold),
within 0.02 dB of the same corner at the nominal common mode.

### Operating point of the extracted core with mismatch
- Failed: in the first sign-off run with the drawn core, mc samples 10, 21 and 22 and gain
  sample 22 (typ) ran for more than 20 minutes: gmin and source stepping failed and the
  transient start crawled.
- Cause: the extraction gives each resistor body a net of its own, held to ground only by
  1e15 ohm, about a second of time constant against its fraction of a femtofarad. The
  schematic converged on the same sample in 16 s.
- Fix: rshunt = 1e9 in the runs' options (sign-off configurations and flow/sim.sh). Sample
  10 then converges in 17 s, and its offset moves by 0.1 mV (-78.52 against -78.64 mV
  from the slow start); on the schematic it moves by 0.02 mV.
- Failed again: with the shunt, gain samples 7 and 10 (typ) still stalled, at codes 0
  and 1 in the first try. ngspice reported "The temperature limiting function received
  NaN": a self-heating node ran away in the first Newton steps. Removing the eight
  grounded dummies let sample 7 converge, but only because every later instance then drew
  other mismatch values; the schematic's own order converged in 6 s.
- Third try: the thermal node of every npn13G2 in the core started at zero rise
  (.nodeset). Gain samples 7 and 10 then ran all 16 codes (153 and 249 s), but in the
  next sign-off run gain samples 11 and 12 and the drift bench at typ, 125 C, 2.5 V
  stalled instead. A gmin of 1e-10 alone mended code 0 of sample 7 but not its code 5
  nor code 2 of sample 10, and a shorter transient start (optran 10 ns steps over 3 us
  with a 1 us supply ramp) finished, but at about a minute a code.
- With the catch clamps off (above, "Catch clamps"), four of these five extracted decks
  converge with no guesses, but gain sample 11 still stalls at code 2.
- Failed, open: in the CI run of bd1fe9e (schematic core, clamps off) the drift bench at
  slow_cold ran past its 40 minutes: at 125 C and 2.625 V the operating point of code 0
  failed gmin and source stepping and the transient start did not end. The same deck
  with the core's thermal nodes started at zero converged in 34 s for codes 0 and 1, but
  that guess was not taken in then, since it stalled other runs before; it was listed on
  signoff/pending (gain_drift) until the fix below.
- Not mended then: the nodesets were taken out again, and the models configuration
  simulated the core's schematic, with core_in_models on signoff/pending. Mended later
  (below, "Operating point with self-heating").
- The whole VGA with the extracted core, in the sign-off run of 0559870 (stopped before
  its mismatch and drift runs ended, so those rows have no figure): gain_max 16.79 dB
  (slow_cold), gain_min 1.24 dB (fast_hot), step_max 1.30 dB, smallest step 0.88 dB,
  bandwidth 5.17 GHz (slow_hot), THD -45.1 dB (slow_hot), noise 5.00 nV/rtHz, power
  38.9 mW, largest VCE 1.45 V (fast_cold), start-up 0.15 us, the DR6 rows 16.80, -0.10,
  1.30 and 0.91 dB at slow_cold, and 28 of the 30 gain samples at typ within 1.25 to
  1.27 dB for the largest step.

### Operating point with self-heating
- Failed: the drift bench at slow_cold ran past its 40 minutes in the CI run of bd1fe9e
  (above), and the extracted core's mismatch samples stalled in the runs listed above.
- Cause, found on one transistor: a single npn13G2 (Nx=4, 500 ohm load, base at 0.88 V,
  typ) already fails ngspice's direct Newton start: "The temperature limiting function
  received NaN", then gmin stepping finds the point in 148 iterations. With its thermal
  node started at zero rise (.nodeset v(x1.t)=0) the direct start converges in 20. So the
  kit's VBIC card with self-heating sends the thermal node to NaN in the first Newton
  steps, and the whole VGA depends on gmin stepping to recover from it, which at some
  corners and samples it does not. In the whole VGA the direct start fails and ngspice
  reports the NaN with the fix as well; what the fix changes is that gmin stepping then
  converges.
- Tried for speed, not taken: with every node of the whole VGA, internal nodes too, set
  to its own converged solution, the direct start still fails and gmin stepping takes 869
  iterations (code 0, slow, 125 C, 2.625 V); a gmin factor of 30 to 1000 saves at most a
  third of the iterations. Each operating point stays at about 600 to 950 Newton
  iterations, 6 to 9 s.
- Fix: flow/nodesets.sh walks each run deck and starts the thermal node of every npn13G2
  in it (39 in the whole VGA) at zero rise; the gain, drift,
  mc, ac, thd, noise and vce benches use it. The stalled case (slow, 125 C, 2.625 V, code
  0) then converges in 10 s, and in the working tree that brought it in, `signoff sim` of
  the drift bench at slow_cold (schematic core) ran all nine conditions in 16 minutes
  (0.539 dB), and a whole sign-off run with the extracted core ran every bench at every
  corner, all 30 gain and 30 mc samples and all three drift benches without a stall
  (spec check 29 minutes on 8 cores). The models configuration simulates the extracted
  core since; in the CI run of 57d036b (two cores, 82 minutes for the whole of CI) every
  bench ran, gain_drift was met at its three corners (0.54 dB worst, slow_cold) and the
  extracted core held gain_max (16.79 dB) and bandwidth (5.17 GHz).

### Matrix fill-in of the transients
- Failed: in a whole sign-off run with the extracted core (working tree of 29e44f7), the
  planted follower fault's vce run at slow_hot did not finish in the bench's 20 minutes,
  so the fault was not caught (no value, no failing row).
- Cause: ngspice's default solver, Sparse 1.3, picks its pivot order from the matrix
  values at the first factorisation. On that circuit the order it picked filled the
  matrix in: the reference transient (11 ns) spent 397 of its 461 s factoring, with the
  same 1126 time points and 3806 iterations that took 34 s on the good circuit. The same
  deck without the thermal-node start happened to pick a good order and ran in 5
  minutes, so the order hangs on values down at the solver's tolerance.
- Fix: the vce and thd decks, the whole VGA's long transients, use KLU, whose order
  is fill-reducing and set from the structure alone: 29 s for the faulty circuit, 28 s for
  the good one, and the differential output the same within 1 nV on both.
  In the CI run of 57d036b the fault's five vce runs took 498 s on two cores and the
  fault was caught (vce_max 1.71 V at slow_cold).

### Crossings
- Failed: `make crossings` (doc/crossings.md, schematic netlists of commit bd1fe9e) finds
  the gain, start-up and VCE limits held at all six crossings except these: peaking at
  code 15 of 7.21 dB with fast MOS and HBT and slow passives at -40 C (the gain rises
  from 17.7 dB at 100 MHz to 24.9 dB at 6.7 GHz), 3.28 dB slow at -40 C and 2.625 V, and
  2.21 dB fast with slow passives at 125 C; a bandwidth of 4.82 GHz with slow HBTs and
  fast passives at 125 C and 2.375 V; and, with fast HBTs and slow passives at 125 C, the
  quad's VCE at 0.381 V, and 0.088 V under overdrive.
- Cause: the corners pair slow HBTs with slow passives, and the circuit sets its zero
  (RE with CE) and its neutralisation (MIM against the signal pair's Cmu) from passives
  that move apart from the HBTs. Slow (large) RL lowers the outputs, which takes the
  VCE.
- Not mended: each case is listed on signoff/pending (crossing_peaking,
  crossing_bandwidth, crossing_vce) with the fix to try.
- The neutralisation of junctions (8295d2d) removes the MIM from the loop, so the crossings
  that split passives from HBTs gain most. The ac bench at code 15 on the extracted core at
  each crossing (the run decks of the corners, with the passives' library and VCC set as
  flow/crossings.sh sets them, run in ngspice at 057056c and 8295d2d):

  | No. | Crossing | MIM peaking | MIM bw | dummies peaking | dummies bw |
  |---|---|---|---|---|---|
  | 1 | slow, -40 C, 2.625 V | 3.19 dB | 10.07 GHz | 2.98 dB | 9.20 GHz |
  | 2 | fast, 125 C, 2.375 V | 0.15 dB | 6.44 GHz | 0.66 dB | 6.42 GHz |
  | 3 | slow, fast passives, -40 C | 0.42 dB | 8.39 GHz | 1.34 dB | 8.53 GHz |
  | 4 | slow, fast passives, 125 C | 0 | 4.24 GHz | 0.23 dB | 5.04 GHz |
  | 5 | fast, slow passives, -40 C | 6.78 dB | 13.14 GHz | 4.23 dB | 11.59 GHz |
  | 6 | fast, slow passives, 125 C | 2.15 dB | 7.32 GHz | 1.66 dB | 6.53 GHz |

  Every crossing now holds 5 GHz on the extracted core. Crossings 1 and 5 still peak over
  2 dB: they are the cold ones, as at the corners, and in crossing 5 slow RE and CE also
  put the degeneration's zero low.
- `make crossings` at 8295d2d (doc/crossings.md, schematic netlists) gives at code 15:

  | No. | Peaking, bd1fe9e | Peaking, 8295d2d | bw, bd1fe9e | bw, 8295d2d |
  |---|---|---|---|---|
  | 1 | 3.28 dB | 3.41 dB | 12.26 GHz | 11.74 GHz |
  | 2 | 0.14 dB | 0.87 dB | 7.98 GHz | 8.61 GHz |
  | 3 | 0.44 dB | 1.63 dB | 10.05 GHz | 10.98 GHz |
  | 4 | 0 | 0.29 dB | 4.82 GHz | 6.38 GHz |
  | 5 | 7.21 dB | 4.81 dB | 16.88 GHz | 15.47 GHz |
  | 6 | 2.21 dB | 2.04 dB | 9.22 GHz | 8.69 GHz |

  Bandwidth holds 5 GHz at every crossing. Peaking stays over 2 dB at crossings 1, 5 and 6.
  The VCE failures are those of bd1fe9e (quad_vce 0.381 V and quad_vce_overdrive 0.088 V at
  crossing 6, quad_vce_overdrive 0.187 V at crossing 2 and 0.240 V at crossing 4), with
  follower_vce at 0.295 V at crossing 6 (0.303 V at bd1fe9e) against 0.3 V. The start-up
  bench's vce_max reaches 1.561 V at crossing 3 against the 1.5 V row. The run took about
  60 minutes on one core.

## Drawn core

`layout/vga_core.tcl` draws the core from the kit's PCells, each written to its own GDS by
`layout/pcells.py` and read into Magic read-only. From top to bottom the core holds CE,
the RE segments, the input quad (Q1a Q2a over Q2b Q1b), the dp and dn bridges, the diode
pair in four rows of two, the RL band, three rows of neutralising dummies (CN1a to CN1c
on the left, CN2a to CN2c on the right), the signal pair in
four rows of two with an Nx=1 dummy at each row end, and the balance pair and clamps in
two rows (B1 K1 B2 over K3 K2 K4). The layout is symmetric about the vertical axis, where
op, dp and their devices mirror on, dn and theirs, except that K1 and K2 both sit on the
axis. RE and RL are rows of unit segments split across their width (RE 5 um, RL 2 um),
with a shorted dummy at each end. The signal and diode pairs run in facing rows,
{S1a S2a} {S1b S2b} {S2c S1c} {S2d S1d} and the diodes row for row, so each side has two
devices in each column and the pairs stay common-centroid about the array's centre.

The signal pair's collectors are tapped at the inner ends of their bars, in a channel
between the two columns. Rows 1 and 2 reach their own side's output strap directly; rows
3 and 4 cross the channel with one merged metal3 run per output, 2.2 um apart. The output
straps are metal5, tapered with the current they carry: 3.4 um from RL to row 2, 2.8 and
2.2 um past the rows, and 1.0 um past the balance collector, which enters at the far end
from RL. RL, the balance pair and the clamps reach the
same two straps. K1 and K2 sit one above the other on the axis. Each neutralising dummy
takes its collector from the inner end of its bar to the output strap in metal3, and its
base from a pad at the outer end to the inner diode-node strap (dn on the left, dp on the
right) along metal3 under the base bar. Its emitter is left open.

The diode-signal loop is tapped where it closes. Each signal base runs on its own metal4
line to the emitter bar of its own diode (same row and side), carrying base current only,
and the dp lines are grouped 4 um from the dn lines. The quad's collector current reaches
the diodes' emitter bars on 1.4 um dp and dn straps, outside the loop. Each diode's base
reaches a star on the axis between rows 2 and 3 on its own path (the rows' base pads share
metal3 plates joined by a metal2 line), and its collector current goes to vcc apart, through
22-cut stacks to TopMetal2, so that drop only lowers the diode's VCE. Each signal emitter
sits on its metal2 bar, widened over the base bar, with 90 Via2 cuts into a metal3 plate
over its column; the two column plates meet between rows 2 and 3, where the ie port sits.

RL's VCC feed is one 24 um metal1 plate stacked to TopMetal2 (700 cuts on each of Via1 to
Via4, 189 on TopVia1, 33 on TopVia2). Each RL segment's tap to its output strap has 45
cuts a level. The RE segments' shared heads (md1, md2) are metal1 bars 3.5 um deep, so no
via sits in series with a segment, and RD3's ibn bar reaches the ibn lane through metal4
over RD3 with 78 Via4 cuts. The kit PCells' own collector bars are strapped along their
length: the signal pair's metal1 bars widened to 1.5 um, the diodes', quad's and balance
pair's under metal2 straps of 0.6, 1.1 and 2.2 um on a row of Via1 cuts.

ptap strips cross the core between the blocks and meet the ring, so every HBT lies within
20 um of a tie. Sign-off on the core alone (`signoff run signoff/vga_core.toml`): DRC
clean in the kit's deck, LVS matched against `netlist/vga_core.lvs.spice`, extraction of
capacitance only, 12,424 um2 (64.6 x 192.1 um).

### Wiring of the drawn core

The extraction is of capacitance only, so the script carries the wiring's currents and
the GDS is read for resistance and current density. The script opens with a table of
every DC connection (128 of them): its class, the schematic terminals whose currents flow
through it, and its largest current with the code and corner where it occurs. While
drawing it records the shapes that carry each connection and writes them with the table
to `build/layout/wiring.txt`. It stops with an error where a via array or strap would
hold less than twice the kit's limit at the table's current.

`layout/wiring.py` (the klayout module under `$PYTHON_EXE`) reads that file and the GDS.
For each via piece it counts the cuts inside the piece's box; for each metal piece it
slices the merged metal across the current's direction, takes the narrowest slice as the
width and sums length over width for the squares. Resistance is taken at the kit's high
corner and the current limits from the kit LEF (`sg13g2_tech.lef`): 20 ohm a cut on Via1
to Via4, 4.0 ohm on TopVia1, 2.2 ohm on TopVia2, 0.135 ohm/sq on Metal1, 0.103 on Metal2
to Metal5, 0.021 and 0.0145 on the top metals; 0.4, 1.4 and 10 mA a cut, and 1, 2, 15 and
16 mA/um. A piece that finds no cut or no metal, or a line that cannot be read, fails the
run.

The `wiring` bench of the core's configuration runs the whole VGA's operating point at
codes 0 and 15 at each corner, with the core's schematic carrying an ammeter on every
terminal that the table names and the decoder's outputs fixed, and sums each
connection's current (the larger of the two codes). The capacitance-only extraction does
not change these DC currents. The RL and RE segments are simulated at the corner from
their device lines in the extraction. The bench prints the worst current over the kit's
limit, the fewest cuts of any via on a DC path, each RL segment's taps and each RE
segment's heads as a share of the segment, RL's feed drop, and the extraction's
capacitance on op, on and between them. The loop bench puts each `leg` connection's
resistance in series with the terminal that it names.

`signoff run signoff/vga_core.toml` at commit 4c23a53:

| corner | em_ratio_max | via_cuts_min | rl_tap_pct | re_head_pct | feed_drop_mv | loop_shift_c0 | loop_shift_c15 |
|---|---|---|---|---|---|---|---|
| typ | 0.477 | 2 | 0.406 | 0.402 | 1.32 | 0.032 dB | 0.080 dB |
| slow_cold | 0.472 | 2 | 0.374 | 0.370 | 1.31 | 0.040 dB | 0.095 dB |
| slow_hot | 0.484 | 2 | 0.368 | 0.367 | 1.34 | 0.027 dB | 0.078 dB |
| fast_cold | 0.476 | 2 | 0.449 | 0.441 | 1.32 | 0.040 dB | 0.094 dB |
| fast_hot | 0.499 | 2 | 0.443 | 0.439 | 1.38 | 0.024 dB | 0.062 dB |

The limits are 0.5, at least 2 cuts, 0.5 %, 0.5 % and 5 mV, and 0.1 dB for the loop rows.
em_ratio_max is set by the on strap's third section, drawn at exactly twice in hand.

What remains in the loop is each signal device's emitter path to the ie plate, 0.41 ohm
for rows 1 and 4 and 0.27 ohm for rows 2 and 3 at the high corner (each side holds two of
each), and the Kelvin lines, which carry base current only: 50.6 to 56.4 ohm in each
signal base and 16.8 ohm in each diode base, acting as R/beta. At code 15 each signal
device carries up to 0.74 mA, so the emitter paths cost 0.062 to 0.095 dB over the corners;
at code 0 the signal devices carry 0.28 mA and the diodes' own emitter and collector wiring
is outside the loop, so the cost is 0.024 to 0.040 dB. The code map is unchanged.

Wiring capacitance per net, from the extraction that sign-off simulates (the C lines summed
per net), and the core's bandwidth at slow_hot:

| | single cuts, CN 5.4 um | first sizing, CN 5.4 um (61742d3) | present, CN 5.65 um (4c23a53) |
|---|---|---|---|
| op or on, total | 21.1 / 21.4 fF | 29.4 / 29.7 fF | 32.1 / 32.4 fF |
| op to on | 1.99 fF | 2.69 fF | 2.50 fF |
| dp or dn, total | 39.9 fF | 52.7 / 52.9 fF | 56.4 / 56.7 fF |
| dp to dn | 3.92 fF | 5.90 fF | 6.02 fF |
| core_bandwidth, slow_hot | 4.58 GHz | 4.30 GHz | 4.66 GHz |

At slow_hot each added fF costs about 0.021 GHz on op or on, 0.042 GHz between them and
0.007 GHz on dp or dn. The output straps at twice the current limit cost about 6 fF on each
output, the strapped collector bars about 2.3 fF, and the Kelvin lines about 12 fF on dp and
dn. An npn13G2 Nx=5 gives 0.61 fF from its collector bar to the substrate and 0.73 fF to
its emitter bar, and 2.48 fF from its emitter bar to base, collector and substrate; the
devices' metal alone puts 10.5 fF on op and on and 18.9 fF on dp and dn.

### Drawn core: failures met
- Failed: LVS found the lower diode row and the RL tops apart from the vcc port. Cause:
  the TopVia2 areas were 1.5 um tall, and Magic cuts TopVia2 only in areas of at least
  1.9 um, so the pads never reached TopMetal2. Fix: 2.1 um areas.
- Failed: LVS found dp and dn shorted. Cause: the mirrored rows took their base and
  emitter drops at the same end of the bar as the row facing them, and the drops of
  facing devices overlapped between the lanes. Fix: a mirrored row takes its drops at
  the other end.
- Failed: M2.e and M3.e (0.24 um beside wide lines). Cause: metal2 and metal3 along the
  base bar sit 0.235 um from the emitter bar. Fix: the base is reached at a metal1 pad
  beyond the end of its bar.
- Failed: endcap enclosures (M2.c1, M3.c1, M4.c1, V2.c1) and TV1.d. Cause: via areas
  painted as large as their metal, and TopMetal1 no larger than the TopVia1 area. Fix:
  cuts 0.15 um inside the bar ends, drops 0.1 um past their pins, TopMetal1 0.5 um around
  every TopVia1 area.
- Failed: M4.b between the collector drop and the emitter drop of the Nx=1 clamps, which
  shared one x. Fix: the emitter drop is at the other end of the bar.
- Failed: LVS refused the core's schematic, which holds the estimated wire loads Cw_op and
  Cw_on as ideal capacitors. Fix: the core's configuration compares the layout with
  `netlist/vga_core.lvs.spice`, which leaves them out.
- Failed: LVS found the signal-pair dummies' emitters open. Cause: their metal2 reached the
  ring's inner edge, and the via1 beside it landed off the ring's metal1. Fix: the metal2
  runs 0.9 um into the ring.
- Failed: the schematic held four signal-pair dummies (SX1 to SX4) after the floorplan
  moved to four rows with eight; LVS matched, since netgen drops devices with every
  terminal shorted, so nothing flagged it. Cause: the schematic was not brought along
  with the floorplan. Fix: SX5 to SX8 in the gain cell's schematic.
- Failed: Slt.c.TM2 on the vcc plate, 31.2 um across. Fix: 29.6 um, which needs no slits.
- Failed (attempt 1, the first cut): 2.70 GHz at slow_hot and 4.27 GHz at typ (core_ac
  bench, `signoff run signoff/vga_core.toml`). Cause: op and on carried about 60 fF of
  wiring each, 8 fF of it between them (counted twice in differential mode), and dp and dn
  about 75 fF each with 8 fF between them, because each output ran on three lanes joined
  by a side trunk and the lanes spanned the full rows. Fix: the centre-channel floorplan
  above.
- Failed (attempt 2, the centre channel as first drawn, commit 66a86f0): 3.84 GHz at
  slow_hot and 6.75 GHz at typ (`signoff sim signoff/vga_core.toml core_ac --corner
  slow_hot,typ --samples 0`). Cause: 3.95 fF between op and on, of which the clamps K1 and
  K2, side by side in one row with their emitter wires 0.4 um apart, made about 1.8 fF and
  the twists, with metal4 legs 1 um from the crossover, about 1.2 fF. There were also 16 fF
  between vcc and each of dp and dn, half of it from diode collector pads stacked to
  TopMetal2 along the collector bars, 0.25 um from the emitter bars. Fix: K1 and K2 on the axis, the twists' legs on metal3 2 um
  away, the straps 6.6 um apart over the collector pads, and the diodes tied at the inner
  ends through one stack per row.
- Failed (attempt 3, commit 62c4006): 3.99 GHz at slow_hot, 7.06 GHz at typ and
  10.32 GHz at fast_cold (`signoff run signoff/vga_core.toml`), and the whole VGA with
  this core 4.66 GHz at slow_hot against the specification's 5 GHz (ac bench, `signoff sim
  signoff/celsiusflat_vga.toml ac --corner slow_hot --samples 0`). Cause: the devices' own
  metal sets a floor of 4.31 GHz at slow_hot before any wire is drawn (table above), and
  the wiring left (the straps, about 60 um for each output and 160 um plus a 37 um bridge
  for each of dp and dn, and the twists) takes the rest. No layout change reaches the row.
- Fixed (attempt 4, a circuit change): the neutralising caps CN1 and CN2 set again on the
  extracted core, where the added capacitance had also lowered the peaking. Whole VGA, ac
  bench at code 15 on the extracted core (`signoff sim signoff/celsiusflat_vga.toml ac
  --samples 0`, one layout per line):

  | CE, CN (um) | slow_hot bw | fast_cold peaking | slow_cold peaking | typ peaking |
  |---|---|---|---|---|
  | 10.5, 5.1 (attempt 3) | 4.66 GHz | 1.12 dB | | |
  | 10.5, 5.3 | 5.00 GHz | 1.59 dB | 2.48 dB | 0.99 dB |
  | 10.5, 5.4 (kept) | 5.17 GHz | 1.87 dB | 2.76 dB | 1.21 dB |
  | 10.5, 5.7 | 5.65 GHz | 2.85 dB | | 2.04 dB |
  | 11.0, 5.3 | 5.13 GHz | 1.82 dB | 2.76 dB | 1.19 dB |
  | 11.5, 5.1 | 4.93 GHz | 1.58 dB | | 0.99 dB |
  | 11.5, 5.2 | 5.09 GHz | 1.81 dB | 2.78 dB | 1.19 dB |
  | 11.5, 5.4 | 5.40 GHz | 2.34 dB | | 1.64 dB |

  CN 5.4 um gives the locked bandwidth a 3 % margin at slow_hot; 5.3 um leaves none. The
  core alone then gives 4.58 GHz at slow_hot against its 4.4 GHz row (`signoff run
  signoff/vga_core.toml`). The price is peaking, which the project's 1 dB row misses at
  slow_cold, fast_cold and typ; it stays on signoff/pending.
- Fixed (attempt 5, a circuit change): the neutralising caps set again once the core's
  wiring was sized for its currents (ac bench at code 15, whole VGA on the extracted core, `signoff sim
  signoff/celsiusflat_vga.toml ac --samples 0`; CE 10.5 um):

  | CN (um) | slow_hot bw | slow_hot peaking | slow_cold peaking | fast_cold peaking | typ peaking | core alone, slow_hot |
  |---|---|---|---|---|---|---|
  | 5.4 (commit 9d84878) | 4.79 GHz | 0.04 dB | 2.46 dB | 1.55 dB | 0.99 dB | 4.22 GHz |
  | 5.6 | 5.09 GHz | 0.23 dB | 3.04 dB | 2.11 dB | 1.45 dB | 4.57 GHz |
  | 5.65 (kept, commit 4c23a53) | 5.15 GHz | 0.30 dB | 3.20 dB | 2.26 dB | 1.59 dB | 4.66 GHz |
  | 5.7 | 5.23 GHz | 0.37 dB | 3.37 dB | 2.43 dB | 1.72 dB | |

  CN 5.65 um keeps the 3 % margin that the locked bandwidth row had. gain_max at slow_hot
  is 16.84 dB with it (`signoff sim signoff/celsiusflat_vga.toml gain --corner slow_hot`).
  A neutralisation that follows the HBTs (base-collector junctions of dummy npn13G2 in
  place of MIM) is the next lever and is not built.

- Failed (the core as landed before its wiring was sized, read by the wiring and loop
  benches with a hand-written table of 41 connections, `signoff run
  signoff/vga_core.toml` at commit 8818f3d): em_ratio_max 16.0 to 16.95, via_cuts_min 1,
  feed_drop_mv 134 to 142, rl_tap_pct 4.09 to 5.00 %, re_head_pct 39.3 to 47.1 %,
  loop_shift_c0 4.88 to 7.28 dB and loop_shift_c15 0.88 to 1.50 dB over the five corners.
  Cause: RL's VCC feed ran through one Via3 cut carrying IE + IX, 6.4 to 6.8 mA; each
  diode emitter reached its strap through one Via2, one Via3 and one Via4 cut, about 61 ohm
  at the kit's high corner; each RE head had one Via3 cut (23.6 ohm on segments of 100 to
  120 ohm), and each RL head four Via1 and four Via2 cuts (10 ohm). `build/layout/legs.txt`
  had counted TopMetal2 squares only, so the loop rows read 0.002 dB (design review DR29,
  DR30). Fix: the wiring above, every via array and strap sized from the table of DC
  connections, and the loop tapped where it closes.
- Failed (the first sizing, commit 54b28af): 4.01 GHz at slow_hot. Cause: the Kelvin lines
  ran with dp and dn side by side, 22.6 fF between dp and dn, and four collector runs
  crossed the channel at about 1.7 fF each. Fix: the lines grouped by net 4 um apart, and
  the facing-row order, so only rows 3 and 4 cross the channel, one merged run per output
  (4.34 GHz).
- Failed: LVS found RD1's ibp end apart from its port. Cause: the metal5 joining the ibp
  bar's stack to its lane stopped 0.04 um short of the stack (M5.b). Fix: the joining
  metal5 overlaps the stack.
- Failed: LVS found K1's collector and K2's base apart from the outputs. Cause: K1's
  collector run stopped 0.09 um short of B1's collector stack, and the strap ended above
  K2's base drop. Fix: K1's run joins B1's, and the strap reaches the lowest clamp pad.
- Failed: RL's heads carried 1.02 times the metal1 limit with the first table's 25 %
  margin. Cause: the 2 um segments at a 3 um pitch opened into 2 to 2.5 um of metal1 each.
  Fix: the segments 5 um apart, each opening into at least 4.3 um (+1.5 fF on op).
- Failed: RD3 reached the quad through a trunk with 2- and 3-cut Via4 arrays, 19 ohm in
  series with RE. Cause: the ibn bar carries no DC, so sizing by current gave it two cuts,
  but RE's signal current flows in it. Fix: metal4 over RD3 with 78 cuts, 1.2 ohm.
- Failed: the wiring and loop benches stopped at the reader (rd2a_md2: no metal1 spans
  the box). Cause: RD2's lower heads were counted from 0.13 um off the body, the rppd
  figure, while the rhigh head's metal1 ends 0.15 um off, so the piece overshot the drawn
  metal by 0.02 um. Fix: each resistor carries its own head offset.
- Failed: the faults check could not build the rl_short copy, though the patch applied and
  make layout passed on a plain copy. Cause: the kit's PCell library writes preprocessed
  modules to fixed names in TMPDIR on every import and deletes them after, so two PCell
  runs side by side removed each other's files (2 of 16 concurrent runs failed); Magic's
  script then stopped but Magic still exited 0. Fix: `layout/pcells.py` gives the library
  a temporary folder of its own (16 of 16 concurrent runs passed), and make layout shows
  magic.log when the script stops.
- Failed: the devices' own bars. The kit PCells' 0.44 um metal1 collector bars, tapped at
  one end, carried 1.7 to 5 mA/um against the kit's 1 mA/um (the balance pair's 2.19 mA at
  code 0 the worst). Fix: each bar strapped along its length and entered in the table. A
  metal2 strap on the signal collectors put 7 fF on op and on through the ie plate above
  (core bandwidth 4.12 GHz at slow_hot), so those bars are widened in metal1 instead
  (2.3 fF).
- Failed: the loop bench read loop_shift_c0 as 0.349 dB at slow_hot where the run gave
  0.030 dB. Cause: an ngspice warning ("singular matrix" at a clamp's emitter) landed
  inside the printed line, and awk read "0.Warning" as 0. Fix: the deck writes its figures
  to a file of their own, and the bench refuses a line that is not a figure.
- Failed (bandwidth on the wiring sized for current): the whole VGA gave 4.79 GHz at
  slow_hot against the specification's 5 GHz, and the core alone 4.22 GHz against its
  4.4 GHz row, with 32 fF of wiring on op. Fix: the neutralising caps set again on the new
  extraction (attempt 5 above), 5.65 um: 5.15 GHz for the whole VGA
  and 4.66 GHz for the core at slow_hot.

- Failed (the neutralising dummies with their emitters on their bases): at fast_hot the ac
  bench's operating point at codes 15 and 8 missed ngspice's gmin and source stepping and
  fell back to the transient start, which was still running after 15 CPU-minutes (signoff
  sim of the working tree before 8295d2d); at gmin steps of 2.5 it gave 0.74 dB and
  6.54 GHz. Cause: not isolated; with the emitters open the same deck finds the operating
  point at once and gives the same figures to four digits. Fix: the emitters are left
  open, in the schematic (e_cn1a to e_cn2c) and the layout. Metal3 over the emitter bars,
  drawn to tie them, also added 4.8 fF between op and dn, so the base's run to its strap
  stays under the base bar.

### Core-alone bench and its limit
The core_ac bench holds vga_core alone with ideal tails at code 15's currents, the
source's 50 ohm legs, and as load one npn13G2 Nx=2 follower per side on an ideal 2 mA
tail into 50 fF, plus 6 fF of route. On the schematic without the estimated wire loads
(`netlist/vga_core.lvs.spice`, which the core's configuration now reads) it gives 4.76 GHz
at slow_hot and 8.84 GHz at typ, and with them (`netlist/vga_core.spice`) 4.64 GHz at
slow_hot. The first cut's figures were 4.73 and 8.80 GHz. Both are below the
architecture's 6 GHz budget for the core, which the first cut never met with this load.
The row's limit is 4.4 GHz: the whole VGA's bandwidth at slow_hot is 5.36 GHz against its
5 GHz limit (ac bench), a 7 % margin, so the extracted core may lose at most 7 % of its
schematic 4.73 GHz. The core_gain row (16.3 dB, the architecture's code-15 budget for the
core) holds at every corner (16.79 dB worst, at slow_hot) and catches the planted layout
fault: RL segments drawn 2.5 um long instead of 3.15 um pass LVS, which compares no
resistor body, and give 14.92 to 16.12 dB.

## Gain-code register and power-on reset

### Reset trip over the corners
- Failed: with the detector's load in rhigh (350 um) and a 0.5u/16u sense device, the
  DC trip of vga_por ran from 0.60 to 1.26 V over the five corners and the crossed
  passives (DC sweeps of the cell alone), against a window of 0.6 V (where the kit's
  sg13g2_dfrbp_1 still resets and clocks at ss, -40 C, so the co-simulation's DVDD-good
  level) to 1.08 V (DVDD's minimum).
- Cause: rhigh's -2200 ppm/K raises the load current by 46 % from -40 to 125 C, so the
  trip rose at hot, and its 25 % corners moved it by another 0.2 V.
- Fix: the load in rppd (170 kohm, +170 ppm/K, 10 % corners) and a 1.5u/4.5u sense
  device at the 2.5 uA of the trip, where the fall of VT and of mobility with temperature
  nearly cancel: 0.76 to 0.90 V at the five corners, 0.68 to 0.99 V with the passives'
  corners crossed. The spread left is the MOS process.

### Reset delay held by its clearing device
- Failed: an nmos from the delay capacitor to ground, gated by the detector node to clear
  the capacitor on a brown-out, kept por_n low for 37 to 50 us past the trip at ff,
  125 C on a 1 ms DVDD ramp.
- Cause: near the trip the detector node falls slowly, and at 0.3 V the device still
  conducted at ff, 125 C, against the 450 kohm that charges the capacitor.
- Fix: the device was taken out; on a brown-out the capacitor discharges through RD.

### Reset detector's static current
- Failed: with a fixed load the detector drew 6 to 10 uA from DVDD once released.
- Cause: the released detector holds its node near ground across the whole load.
- Fix: MB shorts a second load resistor (RLB, 450 kohm) only until the release: 1.6 to
  3.9 uA once released, and the trip down lies 0.2 to 0.3 V below the trip up.

### Pull-downs kicked by DVDD
- Failed: with long nmos pull-downs (w=0.15u l=20u, gate on DVDD), G and LD left floating
  rose to 0.59 and 0.60 V as DVDD ramped in 1 us (startup bench, typ), at the bridges'
  0.6 V threshold.
- Cause: the 20 um gate's charge couples into a floating drain until the channel forms.
- Fix: 1 Mohm rhigh resistors, which hold a floating pin at 0 V whether DVDD is up or
  not: 0.8 to 2.3 uA from a pin driven high.

### Co-simulation at time 0
- Failed: the decoder bench's first read, before any LD edge, found 3 outputs off code
  0's pattern, with DVDD up from time 0 and por_n low for the first 0.2 ns.
- Cause: ivlng sets the inputs before any process starts, so the wrapper's
  `always @(dvdd_ok)` never saw DVDD come up and the register was never powered.
- Fix: the wrapper's process runs once at time 0 and updates the register's reset
  without blocking, so the register sees the negedge.
- Also: the wrapper's outputs were variables, which start at X; ivlng reports only
  changes from its own initial 0, so ngspice read an unknown register as 0 V. They are
  nets now, which start at z. While DVDD is down the outputs are 0 V (unpowered drivers)
  and the register is X.

### Start-up with the register loaded from DVDD
- Seen: the startup bench's VCC-first order settled at 9.57 to 9.67 us from VCC at 90 %
  over the five corners, against 0.11 to 0.14 us before the register, and the row
  bias_startup (at most 10 us) was met by 0.33 to 0.43 us.
- Cause: the bias settles in well under a microsecond; the output common mode is kicked
  when DVDD passes about 0.6 V, 10 us after VCC, and code 0's three units move from IB to
  IE. The figure followed the bench's 10 us between the supplies (design review DR32), so
  a start-up slower than the bias's but done before DVDD was invisible, and supplies 11 us
  apart would have failed the row.
- Fix: settle_us is the later of two times: VSW, VBN, VBB and VBF settling from VCC at
  90 %, and all five (the output common mode too) settling from the later supply at 90 %.
  The kick when code 0 lands is reported on its own (row startup_cm_kick, no limit), as the
  largest excursion of the output common mode from its end value after DVDD passes 10 %.
  `signoff sim signoff/celsiusflat_vga.toml startup` on the commit that brought it in:
  settle_us 0.245 us at typ, 0.326 us at slow_cold and 0.189 us at fast_cold, set by VSW in
  both orders; the kick 22.9, 24.6 and 25.3 mV, the same with VCC first and on the 100 us
  DVDD ramp. Code 0 lands when DVDD passes about 0.6 V, before DVDD reaches 90 %, so in the
  VCC-first order the common mode is back in its band before the second time starts.

### Start-up VCE at the cold corners
- Failed: the largest VCE during start-up is 1.598 V at slow_cold and 1.570 V at
  fast_cold (1.418 V at typ, 1.19 V at slow_hot, 1.14 V at fast_hot), in all three supply
  cases, against the project's 1.5 V.
- Cause: the balance pair at 0.68 us, with VCC at 1.6 V on its way up: the outputs follow
  VCC through RL while IX is still near 0 V, before the bias holds the tails.
- Not mended: it lies in the core and the bias, not in the logic; listed on
  signoff/pending.
- Cause, read from a 3 us run of the VCC-first case at fast_cold: at about 0.43 us the
  bias turns MBB on and pulls VBB from VCC (where CBB holds it) down to VCC - VBE, so the
  balance emitters sit at VCC - 2 VBE, near 0 V, until VSW is up at about 0.7 us. With
  little current in RL the pair's VCE is then VBE(QBB) + VBE(balance), 1.6 V at -40 C.
  The signal pair is in the same state (1.519 V at fast_cold). A keep-alive current alone
  cannot help here: the emitters can sit no higher than VBB - VBE.
- Fix: MBB's gate (vbg) is fed from vbf through RBG (about 10 kohm) and held low by MKB
  while the bias's start-up node su is high, so VBB follows VCC until VSW is up. In
  vga_ctrl, MKE (hv nmos) draws current from IE through RL while its own flag ka is high
  (MKU, MKD as the bias's MSU1, MSU2). Both are off in operation (su and ka near 0 V), so
  no static current reaches IE or IX and the gain law is unchanged.
- Failed on the way: MKE at 24u with a 2u/0.5u MKD gave 1.446 V at fast_cold but 1.939 V
  at slow_cold, the followers' VCE (ka stayed high while the units took over, and the
  outputs fell to 0.12 V). At 3 us runs of the VCC-first case, MKD as MSU2 (4u/0.45u) and
  MKE at 12u, 14u and 18u gave a largest VCE of 1.48, 1.47 and 1.46 V at fast_cold (signal
  pair) and 1.33, 1.38 and 1.49 V at slow_cold (followers). 14u is used.
- Kept, with the units' two inverters: `signoff sim` of the startup bench with the NAND
  drivers (e9e2089 on the work branch) gave the largest VCE of 1.262 V at typ, 1.463 V at
  slow_cold, 1.064 V at slow_hot, 1.475 V at fast_cold and 1.052 V at fast_hot (the
  signal pair at the cold corners), within 1.2 mV in the three supply cases; bias_startup
  0.19 to 0.60 us. The gain bench at typ is unchanged (17.374 dB at code 15, 0.473 dB at
  code 0, largest step 1.255 dB), since no static current reaches IE or IX.
- Failed, then mended: with the units' two inverters back, the VCC-first run at fast_cold
  stopped on a time step too small at 0.655 us at the follower QF2, with Sparse and with
  KLU. At reltol 5e-4 in place of ngspice's 1e-3 it ran through, at a largest VCE of
  1.478 V (the signal pair); slow_cold gave 1.463 V in all three cases at the default
  reltol. The start-up deck now runs at 5e-4.

## Code steps

### Output common mode and settling on a code step

The code-step bench (`benches/code_step.sh`) loads codes on LD with the decoder live, with
a 1 GHz signal at 400 mVppd out at the higher code of each pair. The first runs, at typ
with the thermometer's bits stepped together in a deck of fixed sources and no signal,
showed on a step from code 0 to 15 an output common-mode spike of +476 mV for about
0.3 ns and a tail still 47 mV high 5 ns later, with VSW 204 mV down.

- Tail, first cause: the drivers of every unit take their switching charge from the VSW
  rail (about 0.45 pC for the 134 drivers of a 0-to-15 step), and its follower MF (hv,
  50 µA) refilled the 2 pF rail in about 5 ns; a dip of VSW lowers the on-switches'
  gates, the sinks' drains follow, and the sinks lose current. With VSW held by an ideal
  source the tail was gone (-1.6 mV at 5 ns). Fix: MF, its load and its sink at four
  times their size (200 µA) and the rail's cap at three times (6 pF): VSW dipped 93 mV,
  and the common mode's one-period mean was 4.7 mV off 5 ns after the step.
- Tail, second cause: at fast_hot the tail came back (settling to 0.1 dB 5.25 ns after
  the step, against 5 ns; VSW recovering with a 3.5 ns time constant). MF's gate node g
  sits on a diode of about 20 kohm, and MF's Cgs pulled it down with the rail. Fix: 4.8 pF
  from g to ground: g moves 3 mV, VSW recovers with 1.7 ns, settling is 3.2 ns at
  fast_hot and 1.9 ns at typ (code-step runs of the merged logic and bias). The cap also
  slows the bias's start-up enough that the start-up VCE at slow_cold fell from 1.598 V
  to 1.449 V; fast_cold stays at 1.574 V (`signoff/pending`).
- Spike: not mended. An ammeter in IE and IX (VSW and VBN held ideal) shows IX falling
  from 4.2 to 0.8 mA within 150 ps while IE first dips (2.28 to 1.5 mA, the switches'
  gate charge coupling into the emitter node) and then overshoots to 9.5 mA before it
  settles at 5.6 mA: the replica units leave IX on their first inverter's edge, the
  main units reach IE on their second, and the low gate overdrive of the switches (VSW
  about 0.85 V) makes each switch turn off early in its gate's fall and on late in its
  rise. The load current IE + IX is short for 100 to 200 ps. Drivers four and eight
  times wider cut the spike only to 370 and 340 mV (no signal, typ). The fix is to drive
  the replicas from the complementary phase (the register's QN), so that the IX switch
  and the IE switch change on the same stage, or switch gates of reduced swing; neither
  is built. In the CI run of 06eb7cf, steps between adjacent codes (7 to 8, 5 units)
  move the common mode by 3 to 12 mV, and steps from 0 to 15 and back by 61 to 150 mV
  over the corners, against the project's 50 mV (`signoff/pending`); settling is 1.7 to
  3.15 ns.
- Peak, not mean: the bench now also steps with no signal (the quiet run, holds of 5 ns)
  and `code_step_cm` reads the largest peak of the common mode from its value in the last
  nanosecond of each hold. On the circuit of 057056c the quiet run at typ gave 443.9 mV
  (0 to 15), 174.3 mV (15 to 0), 37.4 mV (7 to 8) and 13.1 mV (8 to 7). The attempts
  below were judged by hand runs of that quiet deck at typ, and those that name a settling
  time by `signoff sim` of the code_step bench at typ, on trees before a15f9f9.
- Failed: a matched phase splitter in each unit (ga through two inverters, tb through a
  pass gate and one inverter, both 2u/1u at the output). Quiet run at typ, 218 mV (0 to
  15) and 448 mV (15 to 0). Cause, from one main and one replica unit with their drains on
  ideal sources: even ideal complementary gate edges of 10 ps, crossing at vsw/2, leave
  both switches nearly off for the edge, the sink's drain falls by 30 mV, and the turning-on
  switch couples more charge into its drain than the turning-off one takes out. Filtered
  at 30 ps this is 23 % of the pair's 50 uA, about 85 mV for 67 units, and 2 ps of skew
  moves it by 30 to 40 %. Slower ordered edges trade the gap for gate-drain coupling that
  no longer cancels (500 ps edges, 16 %).
- Cross-coupled NAND gates (tb = NAND(t, ga), ga = NAND(not t, tb)) make the crossing
  make-before-break in both directions, at 0.73 to 0.75 V of the 0.85 V swing: 144 and
  165 mV. The rest is a dipole in each unit pair, so spreading the units in time cancels
  most of it.
- Spread: each bit reaches its two units through an RC of one of 16 classes, (5 j) mod 16,
  so a contiguous run of bits spans every class. With rppd (10 kohm) and MIM caps of 14 fF
  a class, 46 mV and 31 mV but settling 5.3 ns at typ: the drivers switch near 0.42 V of a
  1.2 V swing, so falling bits waited 2.4 times as long as rising ones. A divider (rhigh,
  0.7 of DVDD) centres the swing on the threshold: at 100 and 230 kohm, 43.6 mV and 6.15 ns
  (rhigh's own capacitance slows every class); at 50 and 115 kohm, 51.9 mV and 4.2 ns with
  2 fF a class, 38.0 mV and 4.8 ns with 3 fF a class (quiet peak and settling, typ).
- Failed at the corners: with 2.5 fF a class (commit a15f9f9), slow_cold gave 45.9 mV but
  no settling within the 10 ns hold on the step from 0 to 15 (6.75 ns from 7 to 8), and
  fast_hot gave 80.0 mV with settling 4.25 ns. rhigh's -2200 ppm/K and its corners move
  every delay together, and a slow ramp into the drivers lengthens each unit's own edge at
  ss, -40 C. The spread was taken out again, and the units keep the NAND drivers.
  Not tried: a spread that tracks the drivers (a delay made of the same devices) or a
  regenerative input stage after the RC, so that each unit's edge stays sharp.
- Not taken: the NAND drivers without the spread (e9e2089 on the work branch). `signoff
  sim` of the code_step bench at e9e2089: quiet peak 165.0 mV at typ, 161.9 mV at
  slow_cold, 194.6 mV at slow_hot, 135.2 mV at fast_cold and 180.5 mV at fast_hot (each
  the step from 15 to 0; from 7 to 8, 11.8 to 19.7 mV); settling 2.35, 1.85, 3.4, 1.75
  and 3.65 ns. They miss the 50 mV row too, and their 12 devices a unit in place of 4
  add 1,152 MOS devices to the about 1,450 that every transistor-level bench simulates:
  the gain bench at typ took 218 s against 130 s for the two-inverter circuit (both runs
  on the shared machine), the code_step
  bench 352 to 403 CPU seconds a corner against 161 s, and the start-up bench 246 to
  281 s against 158 s. The gain runs alone are about half of CI's CPU time, so the
  drivers would take CI on two cores well past its 120 minutes. The units keep their two
  inverters, and `code_step_cm` stays on `signoff/pending` with the quiet peak of that
  circuit. A driver that reaches the make-before-break crossing with fewer devices is
  not found yet.

## Model

`model/celsiusflat_vga.va` is the whole VGA as its law: the input pair's current
through the degeneration (rdeg || ce) with re = 2VT/IB and an excess emitter resistance,
limited by tanh to each tail's IB/2; the diode node and the signal pair with the loop's
ohmic emitter resistances (design review DR1), a pole at the diode node; the loads RL,
the quad and balance currents IE + IX, the output node; the differential clamps; the
followers with their tails. `model/fit.tcl` takes every parameter from block runs at
-40, 27 and 125 C of the corner's process: the netlist's resistors alone, two units from
a bias block at the tails' voltages, the followers alone, and the core at codes 0, 8 and
15 with ideal tails, its followers and the outside wire loads. Each parameter then gets
a quadratic temperature law through the three points. The code's unit counts come from
the decoder's K_TABLE and the converter's generator.

The model's figures from `signoff sim signoff/celsiusflat_vga.toml` on the extracted core
(model_error_db against the gain bench at -40, 27 and 125 C, and model_temp's drift, from
the runs of branch modelcn at 411b8a1; the eyes at code 15 and 400 mVppd out, eye height
and width, from runs of 3286c43 with the eye decks' level correction of this issue):

| corner | model_error_db | model_temp drift | model eye | transistors' eye |
|---|---|---|---|---|
| typ | 0.078 | 0.449 dB | 399 mV, 0.957 UI | 394 mV, 0.926 UI |
| slow_cold | 0.111 | 0.522 dB | 400 mV, 0.949 UI | 393 mV, 0.905 UI |
| slow_hot | 0.111 (as slow_cold) | 0.522 dB | 388 mV, 0.917 UI | 363 mV, 0.898 UI |
| fast_cold | 0.052 (as fast_hot) | 0.373 dB | 400 mV, 0.988 UI | 397 mV, 0.960 UI |
| fast_hot | 0.052 | 0.373 dB | 399 mV, 0.961 UI | 395 mV, 0.942 UI |

The worst model error is code 9 at 125 C (slow), where the model reads low. The bench
`model` takes 5 to 8 minutes of CPU a corner, `model_temp` 2 to 4 minutes, `model_eye`
and `model_ld` about 30 s, the transistors' eye about 2 minutes (runs of modelcn and of
this issue's eye change, two or more runs sharing the machine).

### Model fit: failures met
- Failed: parsed results were garbled at fast_hot. Cause: the kit's resistor card writes
  OSDI warnings to the same log, which split the deck's echoed lines. Fix: the decks
  append their results to a file of their own (`echo ... >> blocks.txt`).
- Failed: the fit took 76 s of CPU at typ. Cause: one `ac lin 1` run per frequency, each
  solving the operating point again. Fix: one `ac dec` sweep per run (16 s).
- Failed: the followers' gain alone read 0.90 (0.996 in the core). Cause: the output
  impedance test, 1 A AC into a follower's output in the same run, reached the gain test
  through the shared VBF. Fix: each test has its own bias block and a differential drive.
- Failed: at fast_hot, 125 C, no operating point ("The temperature limiting function
  received NaN", gmin and source stepping failed), first of the one-run deck, then of
  the core alone. Cause: ideal tail sinks and an ideal source on the followers' bases
  drove the first Newton steps far from the solution, and in one run any block's failure
  stopped all. Fix: one ngspice run per block, tails that give way below 0.1 V, the
  followers fed through 200 ohm, `gmin=1e-10` in the fit's runs (10 s at typ, 15 s at
  fast_hot for the three temperatures).
- Failed: the model's first Newton steps were singular at its output nodes, and the eye
  deck found no operating point. Cause: the followers' exponential from zero volts, and
  re infinite while the IREF pin is at zero. Fix: the junctions are limited (`$limit`,
  pnjlim) and the unit currents' IREF scale has a floor of 1 %.
- Failed: the model's bandwidth at code 15, slow_hot, was 4.27 GHz against the whole
  VGA's 5.17 GHz (ac bench). Cause: the core's block run had ideal tails, while in the VGA
  every unit's IB/2 half hangs on a tail, on or off (3.35 fF on, 1.78 fF off at slow_hot,
  125 C, about 180 fF a side at code 15), which acts as degeneration capacitance. Fix: the
  fit takes the two capacitances from the unit run and puts the converter's count of them
  on the tails; the model's bandwidth there is then 5.51 GHz with 0.23 dB of peaking.
- Failed: the model eye's drive came out at 1e5 V per volt. Cause: the AC run that sets
  the drive took its operating point with the data source at its first bit, 0.5 V in, so
  the input pair sat in its tanh limit. Fix: the data source's gain is zero for that run.

### Eye fold
- Failed: an eye of ideal edges with 10 ps of data-dependent delay read 1 UI wide.
  Cause: the fold took the best bit alignment at each phase, and at every phase but the
  crossing some alignment is open. Fix: one alignment, with the phase unwrapped across the
  bit's ends (meas/tests/eye.test, 0.9 UI).
- Failed: the transistors' eye at slow_hot settled at 392.4 mVppd, 1.9 % under the
  400 mVppd that the drive was set for. Cause: the drive came from the small-signal gain
  at 100 MHz, and the levels compress. Fix: both eye decks sweep the data source between
  its two levels at DC and scale the drive once (399.9 mVppd at slow_hot).
- Failed: in the CI run of 7d7643f the transistors' eye at slow_hot read 391.8 mVppd
  (eye_level, at least 392). Two causes. The level was the mean of the bits after three
  equal ones, at the eye's centre, which at slow_hot sits 1.23 UI after the data bit
  (isolated bits peak late), where half of those bits already carry the next bit's edge;
  the same samples with the next bit equal too read 405.3 mVppd. And the DC sweep that set
  the drive holds the HBTs' self-heating at each level, which a 10 Gb/s pattern does not
  see: at fast_cold the sweep read 407.5 mV where the transient settled near 400, so the
  correction moved the eye the wrong way (394.0 mVppd). Fix: the level is taken from bits
  with three equal bits before and one after (meas/tests/eye.test, a 10 % precursor
  still reads 400 mVppd), and the eye deck corrects its drive once from a 2.8 ns transient
  of eight-bit runs, read over the last 200 ps of each run. eye_level then read 400.2,
  400.2, 398.8, 400.0 and 400.1 mVppd at typ, slow_cold, slow_hot, fast_cold and fast_hot
  (signoff sim of the eye bench on this change, before its commit), for about 15 % more
  of the bench's time.

### make model outside sign-off
- Failed: `make model` stopped with "Unable to find definition of model vga_model".
  Cause: flow/sim.sh wrote its ngspice start-up file with the kit's OSDI models only;
  sign-off loads the project's from `[spice] osdi`. Fix: flow/sim.sh loads
  build/model/celsiusflat_vga.osdi too (make model at typ on the schematic: 0.079 dB).

### Model fit with the junction neutralisation
- Failed: in the CI run of e5f1e99 the model's fit stopped at fast_cold and fast_hot:
  the diode nodes' capacitance ran to the lower bound of its search (1e-15 F). A trial
  at fast_cold with the bound at 1e-18 F ran to that bound too, so the best fit lies at
  or below zero. Cause: since CN became the base-collector junctions of dummy HBTs
  (merge 4057888), each diode node carries a junction to the opposite output, which
  cancels the node's capacitance in the block run that the fit reads, and the model has
  no term for it. typ, slow_cold and slow_hot still fitted (model_error_db 0.079, 0.112
  and 0.112 dB).
- Fix: the model has a term of its own, cn, a capacitance from the differential output
  into the diode node (`I(d) <+ -ddt(cn*V(op, on))`). It stands for the dummies'
  junctions to the in-phase output less the signal pair's own collector-base
  capacitance, so it may take either sign, and its temperature law is in differences, as
  gout's. The current gain is then is/iq = gs/(gd + jw cd - jw cn gs Zo), which depends
  on the output impedance, so the fit takes cout first and then cd and cn together by
  Gauss-Newton on the log misfit of is/iq over codes 0, 8 and 15. The two separate
  because gs, and with it the weight of cn, changes with the code. The fit's arithmetic
  takes 0.2 s of CPU, and the benches' times are unchanged.
- cn came out positive at every corner, 5 to 11 fF from -40 to 125 C, with cd at 230 to
  450 fF. Figures from `signoff sim` of branch modelcn at 411b8a1 (`--samples 0`); the
  model's peaking and bandwidth at code 15 are from an AC sweep of its card at the
  corner, the transistors' from the ac bench:

  | corner | cn at -40, 27, 125 C | model_error_db | model drift | model eye level | model at code 15 | transistors at code 15 |
  |---|---|---|---|---|---|---|
  | typ | 5.2, 7.8, 11.2 fF | 0.078 dB | 0.449 dB | 400.0 mVppd | 1.56 dB, 8.62 GHz | 1.77 dB, 7.81 GHz |
  | slow_cold | 4.8, 7.7, 11.4 fF | 0.111 dB | 0.522 dB | 400.0 mVppd | 2.55 dB, 10.43 GHz | 2.97 dB, 9.13 GHz |
  | slow_hot | 4.8, 7.7, 11.4 fF | 0.111 dB | 0.522 dB | 394.8 mVppd | 0.94 dB, 5.47 GHz | 0.91 dB, 5.13 GHz |
  | fast_cold | 5.4, 7.7, 10.7 fF | 0.052 dB | 0.373 dB | 400.0 mVppd | 2.07 dB, 13.80 GHz | 2.35 dB, 10.99 GHz |
  | fast_hot | 5.4, 7.7, 10.7 fF | 0.052 dB | 0.373 dB | 400.0 mVppd | 0.66 dB, 7.11 GHz | 0.67 dB, 6.49 GHz |

  model_ld stays at most 4.4e-7 dB (hold) and 1.1e-8 dB (step) at every corner. The
  model's eye width is 0.917 UI at slow_hot and 0.988 UI at fast_cold. Without the term
  the typ card of 7d7643f gave 0.93 dB and 9.82 GHz at code 15, so the model now follows
  the transistors' peaking within 0.42 dB and does not ring beyond them.
- Left open: at codes 0 and 8 the model peaks 1 to 2 dB more than the transistors, as it
  did before the term (typ: 3.04 and 2.62 dB, 2.99 and 2.35 dB with cn at zero), and the
  fit's log of the whole response reads +1.4 to +1.7 dB at 8 GHz there. The gain rows read
  100 MHz, so they do not see it.
- The fault rl_rsil (its patch on a copy of 411b8a1, `make all netlist layout`,
  `model_temp`) still fitted and read a drift of 2.48 dB at typ and 2.52 dB at fast_cold,
  against the 0.6 dB row. Its load of 6 to 10 ohm gives cn of 82 to 217 fF.

### Load strobe

The model has the transistor-level top's pins, in its order (inp, inn, outp, outn, g0 to
g3, ld, iref, vcc, dvdd, gnd), and takes the code on LD's rising edge. OpenVAF compiles
`cross` and `transition` wrong, so the register is built from continuous states, two a
bit. The master V(m) tracks the G bit while LD is low and holds while it is high; the
slave V(s) tracks the master while LD is high and holds while it is low. The unit table
is interpolated at the slave's four bits. A code therefore changes only on LD's rising
edge, and G may move at any other time.

| term | value | purpose |
|---|---|---|
| tld | 10 ps | tracking time constant of master and slave |
| LD thresholds | 40 % (master) and 60 % (slave) of DVDD | the two are never open together |
| vpor | 0.8 V | the slave is cleared while DVDD is below it (the transistor-level reset trips at 0.76 to 0.90 V) |
| gstate | 1 kS | each state's conductance scale |

The operating point (time 0, from `$abstime`) is the register at rest. With LD low it
holds code 0, as after the power-on reset; with LD high it holds the code on G, as after
a load. The static benches (`model`, `model_temp`, `model_eye`) therefore hold LD high and
set the code with G, and a transient that starts with LD low starts at code 0. LD must
stay high for about 0.2 ns (20 time constants) for the slave to settle.

The bench `model_ld` fits the model at the corner, then loads codes on LD through skewed G
edges (0 to 15, 15 to 0, 0 to 7, 7 to 8, 8 to 7 and six more) with G moving during each
strobe and twice while LD is low. The gain is read as the output's level over a 10 mV
DC input and compared with a second copy of the model held at each code with LD high.
Figures from `signoff sim` of branch model at 2c4d414 (CPU time of the whole command, of
which the deck takes 0.6 s and the fit the rest):

| corner | largest gain change without an LD edge | largest step error | CPU |
|---|---|---|---|
| typ | 1.6e-7 dB | 1.0e-8 dB | 27 s |
| slow_cold | 1.4e-7 dB | 1.1e-8 dB | 25 s |
| slow_hot | 3.7e-7 dB | 0.9e-8 dB | 23 s |
| fast_cold | 3.2e-7 dB | 1.1e-8 dB | 34 s |
| fast_hot | 2.1e-7 dB | 0.9e-8 dB | 33 s |

Both figures are at the resolution of the transient (reltol 1e-6) and of the written
levels. The static rows stay met on the same commit: `model` 0.0787 dB at typ
and 0.1120 dB at slow_hot, `model_temp` 0.450 and 0.523 dB, `model_eye` 400.0 and
395.6 mVppd (0.973 and 0.962 UI).

- Failed: with LD held high, the static copy read 0.45 to 0.63 dB over all 16 codes (typ),
  so the code barely moved. Cause: the master's only path at DC while LD was high was a
  leak of 1e-11 of its tracking conductance, toward G, and sign-off's rshunt (1 nS from
  every node, the model's internal nodes too) outweighed it and held the master near 1 %
  of its bit. A leak strong enough to beat rshunt would have let a held code decay within
  nanoseconds. Fix: the leak was replaced by the rest term, which acts at time 0 only, and
  the states were scaled to 1 kS, so rshunt discharges a held code with a time constant of
  10 s.
- Failed: the gain after a load was up to 0.0026 dB off the static gain (typ; code 15
  low, codes 0 and 1 high). Cause: master and slave were gated at one LD threshold, so on
  LD's falling edge both were partly open for about a picosecond while the master moved
  to the new G. Fix: the master opens below 40 % of DVDD and the slave above 60 %.

## CI time

The third issue's benches (model, model_temp, model_eye, eye, code_step, the start-up's
third process) and its two faults brought the sign-off benches from 8,741 s (CI run of
57d036b, two cores) to 12,991 s (CI run of 06eb7cf, six cores beside another run on two),
and the faults check from one fault to three. The gain bench's operating points are most
of it: the gain, drift and model benches run benches/gain.sh 77 times, about 110 s each,
almost all in ngspice's dynamic gmin stepping (about 540 Newton iterations an operating
point, 80 % of it in the devices' load). Tried and not adopted on one gain run at typ:
gminfactor 20, 30 and 50 (84, 82 and 120 s against 89 s), gminsteps 1 (80 s against
73 s) and 0 (source stepping, stopped after several minutes), rshunt 1e12 or
none and gmin 1e-10 (no change in iterations), every node's operating point as
nodesets (761 iterations), KLU (92 s against 73 s uncontended). Cut instead: the
code-step bench takes its drive from the AC gain at 1 GHz in place of two transients per
code and holds each code 10 ns in place of 12, and the transistors' eye steps at most
10 ps (the typ eye moved by 0.3 mV and 0.003 UI), about 650 CPU-seconds over the five
corners. `.ci/run` of 899cd44, before that cut, took 123 minutes on two cores
(`taskset -c 6,7`) with the other six cores busy for about 90 of them.

The fourth issue added the wiring bench at five corners, the core's configuration at five
corners in place of three, a second layout fault and a denser extraction, and took the gain
bench to gmin steps of 2.5 (below). `.ci/run` of a clean clone of 299592f on two otherwise
idle cores (`taskset -c 0,1`, nothing else running) took 106 minutes, exit 0; the
models configuration's spec check took 5460 s of it and the core's configuration ran beside
it. The first such run, of 7855d71, stopped at the eye bench's fast_hot corner (below,
"Failed: the eye deck") after 5369 s, with its last fault still running.
- Failed: the eye deck's transient start at fast_hot found no operating point on the new
  extraction in the CI run of 7855d71 (dynamic and true gmin stepping and source stepping
  failed, then "Timestep too small" at the initial time point, at the bias's VBB diode),
  though the ac and dc analyses of the same deck before it converged. Fix: a fixed-code
  bench whose run fails runs again at gmin steps of 2.5; the eye at fast_hot then ran in
  55 s (eye_level 403.5 mVppd).

- Adopted: gmin steps of 2.5 in the gain bench (`.option gminfactor=2.5`, ngspice's
  default 10). CPU seconds of one gain run against the factor of 10: typ 71.0 against
  103.9, slow at 125 C and 2.625 V 102.0 against 101.6, three mismatch samples (seeds 1 to
  3 of flow/sim.sh) 68.0, 89.8 and 80.9 against 104.6, 96.9 and 129.3, 22 % less over the
  five; the gains agree within 1.2e-8 dB. Other factors at typ: 2 gave 84.9 s, 3 gave
  80.9 s, 4 gave 70.2 s (but 123.3 s at the slow, hot point), 5 gave 116.4 s, 7 gave
  120.8 s. The counts move unevenly, since the factor changes which gmin steps fail. With a
  factor of 4, a deck that had lost its thermal-node starts failed dynamic gmin stepping at
  code 0 at the slow, hot point and fell back to ngspice's transient start, stopped after
  296 s. So a gain run whose operating points were not all found by gmin stepping runs
  again at the factor of 10, which found every point of the earlier CI runs, and fails if
  that run needs the transient start too. The factor was tried on those five conditions
  only; the CI run in the README is the first at every corner and sample.
- Failed: ngspice's direct start of the gain bench's operating point. Cause, found on
  block runs at typ: the core alone never converges by the direct start (still failing
  after 2,000 iterations) and converges in 8 iterations without the differential clamps
  K1 and K2. Self-heating off, ideal resistors, the grounded dummies removed, nodesets on
  op and on, or the clamps started off do not mend it. The bias and converter alone
  converge in 28 iterations with nodesets on the dump node and the node above it, against
  512 without. The whole VGA still fails with the clamps removed and those nodesets (792
  iterations), and with every node set to its own solution (653). Not mended: the
  remaining cause lies between the core's emitters and the unit sinks.
- Not possible in ngspice 45: a code's operating point started from the previous code's.
  The AC analysis finds its operating point again from the default junction guesses,
  dynamic gmin stepping clears the previous solution first, the option that skips this
  applies to linear circuits only, and the AC run leaves its small-signal solution in
  place of the operating point.
- Not done: fewer repeated transistor points. 20 of the 77 gain runs repeat a condition
  that another bench simulates (the five gain corners and the model bench's 15 points lie
  on drift points, and the model bench at slow_hot repeats slow_cold's), but each repeat
  is in another bench, and benches share no results.

The fifth issue adds THD at code 0 (bench `thd_c0`) and the gain rows at the high input
common mode (bench `gain_highcm`, slow_cold only), the model's load-strobe bench
(`model_ld`), the routed logic's LVS in the flow bench, the sweeps of codes 0, 8 and 15
in the gain bench, and a no-signal stepping run in the code-step bench. To make room:
- Adopted: the drift bench runs its nine conditions, and the model bench its three
  temperatures, in one ngspice process each (`option temp` and the supply and common-mode
  sources set between conditions; gain.sh's temps and vdds). The nine drift conditions
  at typ gave the gains of nine separate runs within 1.2e-8 dB, and the model bench at
  slow_hot the same model_error_db (0.11197 dB). Eight of nine netlist parses and decoder
  runs go.
- Failed, then mended: the first such drift run grew to 6 GB in four conditions and ran at
  a third of its speed, since ngspice keeps every node's vectors of every AC analysis
  (about 86 MB an operating point; 1.2 GB in the 16-code gain run before). The gain deck
  now saves only the outputs: the nine conditions took 855 CPU-seconds at typ at a peak
  of 138 MB (signoff sim of the drift bench at typ, with other runs beside it), and the
  gain bench at slow_cold 114 CPU-seconds against 156 s before (both on the shared
  machine, the second with the dummy-junction core).
- CPU time of the new runs, from `signoff sim` of each bench on the machine shared with
  other runs (so upper bounds): `thd_c0` 92 s at slow_cold, 84 s at slow_hot, 126 s at
  fast_hot and 150 s at typ and fast_cold, where its drive was rescaled once (602 s over
  the five corners); `gain_highcm` 181 s at slow_cold, its one corner; `model_ld` 23 to
  34 s a corner, almost all of it the model's fit (143 s); the code-step bench's
  no-signal run about 80 s a corner (hand run at typ, about 400 s); the routed logic's
  LVS about 10 s; the gain bench's sweeps under a second a run (about 20 s over its 35
  runs). In all about 1,360 CPU-seconds, 23 CPU-minutes. Beside them, the start-up
  bench's reltol of 5e-4 and its new devices took its fast_cold run from 158 s to 204 s.
- The gain and fixed-code benches share one retry, `flow/run_ngspice.sh --gmin-retry`:
  an operating point from ngspice's transient start fails the run, since that start ends
  where its time runs out, and the deck runs once more at the other gmin step factor.
  The fixed-code benches accepted a transient start before.
- Failed: the fixed-code benches (ac, thd, thd_c0, noise, mc, eye, wiring) with the
  direct start skipped and gmin steps of 2.5 first, as the gain bench has them. The ac
  deck at typ took 5.0 s of analysis against 10.4 s with the same response within 1e-7 dB,
  but in the two-core CI run of f046660 the wiring deck of the layout fault (one cut in
  RL's tap) at fast_hot, code 15, missed its operating point by dynamic and true gmin
  stepping and by source stepping, and ngspice's transient start then ran for over 12
  CPU-minutes; the CI run was stopped there. Fix: back to ngspice's steps of 10 first,
  which found every fixed-code point of the earlier CI runs, with 2.5 as the retry.
- Failed: the two-core CI run of e5f1e99 (`taskset -c 0,1`, nothing else running) would
  not end inside 120 minutes. By the benches' durations in that run: the gain bench 107
  to 227 s a corner (the first ones beside the core's configuration), its 30 mismatch
  samples about 100 s each (about 25 minutes on the two cores), drift 990 to 1,413 s a
  corner, vce 259 to 313 s, start-up 183 to 203 s, thd 75 to 91 s; at 90 minutes the
  samples were done and the model benches had started, with drift at two corners, the
  common-mode gain benches, thd_c0, mc, the model, eye, code-step and logic benches and
  the faults check left. The drift bench in one process took about as long as its nine
  separate runs had (990 s at fast_cold against nine of about 110 s), so the gain
  operating points, about 60 % of CI's CPU time, are still the lever. Not tried yet: KLU
  in the gain deck with Sparse as the retry.
- Failed: the two-core CI run of c2bb00b (a clean clone, `taskset -c 0,1 bash .ci/run`,
  nothing else running, started 18:39) took 185 minutes, exit 0 (models configuration SIGNOFF OPEN, core SIGNOFF PASS). The models
  configuration's spec check took 9,505 s and its faults check 1,557 s; the core's
  configuration ran beside the first 884 s. The benches' own durations in that run,
  summed over corners and samples (about CPU-seconds, two at a time on two cores):

  | bench | runs | seconds |
  |---|---|---|
  | drift | 3 | 4,332 |
  | gain | 35 | 4,159 |
  | model | 5 | 1,912 |
  | vce | 5 | 1,757 |
  | code_step | 5 | 1,528 |
  | startup | 5 | 1,049 |
  | model_temp | 5 | 825 |
  | thd_c0 | 5 | 761 |
  | eye | 5 | 653 |
  | thd | 5 | 550 |
  | mc | 30 | 451 |
  | the other ten | | 864 |
  | in all | | 18,841 |

  The gain bench's operating points (gain, drift and the transistors' side of model) are
  10,400 s of it, 55 %, about 7 s an operating point at typ and 12 s at slow_cold. The
  same commit's benches run singly on an idle machine took about half their time in this
  run where the core's configuration ran beside them (the gain bench at typ 112 s against
  261 s). To end inside 120 minutes on two cores, the spec check would have to fall to
  about 5,000 s, about half, so the operating points would have to be found several times
  faster. Not mended in this issue.
- The eye decks' level correction (this issue) adds a 2.8 ns transient to each eye run,
  about 15 % of the transistors' eye bench (653 s over the five corners in the run above).
