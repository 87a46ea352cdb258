# Design review table

The project's own record of the findings of the plan's design review (the review of the
architecture, findings DR1 to DR8) and of the cases of its second review, each with the
test or run that shows it handled and its status today. Rows of signoff/celsiusflat_vga.toml
are named as `row`; figures as `bench.figure`. "Met at typ" means only the typical corner
was run for it by hand; the sign-off run named in the README judges every corner.

## Findings of the design review

| finding | what was asked | test or run | status |
|---|---|---|---|
| DR1 loop resistance in the gain law | D and QS wide and equal; the term in the gain law, the code table and the model; a core-alone bench printing the loop's current gain against IE/IB at codes 0 and 15 | bench `loop` (`loop.loop_db_c0`, `loop.loop_db_c15`, printed as stretch rows); the code map was chosen from simulated gains at five corners; rows `gain_max`, `gain_min` at every corner | bench built; D and QS 2 x Nx=10 per side. The model's use of it waits for the model (third issue) |
| DR2 maximum gain set at fast_hot | table's top code set where code 15 is lowest (≥ 16.3 dB), bottom where code 0 is highest | rows `gain_max`, `gain_min` at every corner; `gain_max` on the extracted core | table set from five corners: code 15 is lowest at slow_hot, not fast_hot, in this design (16.8 dB). Extracted row waits for the layout |
| DR3 unit size against 1.5 dB steps | 50 µA units, 128 main | rows `step_max`, `monotonic` and their 30-sample twins | built: 128 units of two 25 µA halves, 72 steered |
| DR4 bandwidth of wide D/QS | CE across the degeneration, cross-coupled neutralising caps; AC bench prints peaking < 1 dB | rows `bandwidth` (every corner), project row `peaking` (every corner) | built; extracted bandwidth waits for the layout |
| DR5 quad saturation at slow_hot | correction in the degeneration, RL pure rppd, d ≈ 0.70 V | project row `quad_vce` (`vce.quad_vce_min_v` ≥ 0.45 V at 400 mVppd out, every corner) | built |
| DR6 IB tail headroom at low input common mode | one degeneration resistor, two IB/2 tails | the gain bench at the low input common mode at slow_cold (`vcm_off = -0.1`) as a project row | the deck has the parameter; the row is pending (next issue) |
| DR7 overdrive VCE and quad saturation | catch clamps; vce bench at both levels, codes 0 and 15, printing the smallest quad VCE, the follower tails' VDS and the recovery time | row `vce_max`; project rows `quad_vce_overdrive` (≥ 0.3 V), `follower_tail_vds`, `switch_vds` | built, but the clamps are an anti-parallel diode pair between the outputs, not referenced to a replica of the quad's emitter node (design notes); recovery time not printed yet: pending |
| DR8 code changes and floating pins | registered thermometer on LD, matched drivers, weak pull-downs; code-step bench with skew; power-up run | code-step transient bench, power-up bench | third issue: pending. Main and replica unit j take the same bit through identical drivers (vga_unit) |

## Cases of the second review

| case | what was asked | test or run | status |
|---|---|---|---|
| 1 follower tails see up to 1.7 V | hv NMOS tails and hv diode for VBF; output common mode about 0.7 to 1.3 V; the vce bench also checks MOS terminal voltages | vga_follower and vga_bias use sg13_hv_nmos (tails and VBF diode); the vce bench prints `tail_vds_max_v` and `switch_vds_max_v`, judged by project rows `follower_tail_vds` (≤ 3.3 V) and `switch_vds` (≤ 1.32 V) | fixed in the first cut; the datasheet states the output common mode |
| 2 the model's temperature behaviour never checked against the transistors | one parameter set per process with temperature coefficients; compared without refitting against the drift bench at -40, 27 and 125 C for every code, inside model_error_db | the model bench (third issue) | not built yet: the rule is written into the model's entry on signoff/pending |
| 3 extracted-core runs drop the wiring outside the core | split each estimated wire load into inside and outside parts; remove only the inside part with the extracted core | spice/celsiusflat_vga.spice: `Cw_*_in` (inside the core) and `Cw_*_out` (outside) | fixed in the top netlist; used once the core is drawn (second issue) |
