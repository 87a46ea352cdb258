Design review table
==================

The findings of the design reviews of celsiusflat-vga, each with its failing case, its
severity, the fix (or the reason for none) and the test or run that covers it. Rows of
the sign-off configurations are written as ``row``; figures as ``bench.figure``. Status
is as of the sign-off run named in the README. Severity: *high* where a binding row of
the specification fails without the fix, *medium* where a project row or a later part
fails, *low* where only margin or coverage is lost.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 26 22 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR1
     - D and QS at Nx=4: code 15 at 13.6 dB, code 0 at 3.3 dB at slow_cold; the HBTs'
       ohmic emitter resistance sits in the diode-signal loop
     - high
     - D and QS wide and equal (4 x Nx=5 per side); the code map chosen from simulated
       gains; the term in the gain law
     - bench ``loop`` (``loop_c0``, ``loop_c15``); rows ``gain_max``, ``gain_min`` at every
       corner
     - met: ``loop`` on the extracted core (the core's configuration); ``gain_max``, ``gain_min`` met at every corner
   * - DR2
     - fast_hot, code 15 at k = 46 of 64: 15.9 dB
     - high
     - the table's top code set at the corner where code 15 is lowest, its bottom where
       code 0 is highest
     - rows ``gain_max``, ``gain_min`` at every corner; ``gain_max`` on the extracted core
     - met; on the extracted core 16.79 dB worst (slow_cold, CI run of 57d036b)
   * - DR3
     - 100 uA units force a 3-unit step: 1.60 dB at slow_cold
     - high
     - 50 uA units, 128 main
     - rows ``step_max``, ``monotonic`` and their 30-sample twins
     - met (sign-off run)
   * - DR4
     - wide D and QS put the output pole at 3.5 to 4.3 GHz at slow_hot
     - high
     - CE across the degeneration; cross-coupled neutralisation, since the fifth order of
       work by the base-collector junctions of three Nx=9 dummy npn13G2 a side, which
       follow the signal pair's Cmu across the HBT corners
     - row ``bandwidth`` at every corner, on the extracted core; project rows ``peaking``
       (code 15) and ``peaking_codes`` (codes 0, 8, 15, from the gain bench's sweeps);
       ``make crossings``
     - ``bandwidth`` met, 5.13 GHz at slow_hot on the extracted core (signoff sim of
       8295d2d); ``peaking`` open at 2.97 dB and ``peaking_codes`` at 2.97 dB (slow_cold);
       the crossings' bandwidth met, their peaking open (4.81 dB worst); 11 attempts
       (``signoff/pending``)
   * - DR5
     - slow_hot, code 15, 400 mVppd out: quad VCE 0.43 to 0.48 V with the correction in RL
     - high
     - temperature correction in the degeneration (rhigh share); RL pure rppd
     - project row ``quad_vce`` (at least 0.45 V at 400 mVppd out found at each corner)
     - open: 0.426 V at slow_hot at the level found at the corner (``signoff/pending``)
   * - DR6
     - slow_cold, code 0, input common mode 0.1 V low: IB tail at 0.34 V
     - medium
     - one degeneration resistor between the emitters, two IB/2 tails
     - bench ``gain_lowcm`` at slow_cold, project rows ``gain_max_lowcm``,
       ``gain_min_lowcm``, ``step_max_lowcm``, ``monotonic_lowcm``
     - met (16.80 dB, -0.10 dB, 1.30 dB, 0.91 dB)
   * - DR7
     - code 15, 0.26 Vppd in or more: VCE 1.52 to 1.70 V, quad saturated at hot corners
     - high
     - catch clamps referenced to a replica of the quad's emitter node; the differential
       pair kept as the bound on the rising side
     - row ``vce_max``; project rows ``quad_vce_overdrive``, ``follower_vce``,
       ``vce_recovery``
     - ``vce_max``, ``vce_recovery``, ``follower_vce`` met; ``quad_vce_overdrive`` open after 3 attempts (0.124 V; the replica-referenced clamp reached 0.187 V but was taken out)
   * - DR8
     - code 7 to 8 with G3 early shows code 15 for the skew time
     - medium
     - code registered on LD (``rtl/vga_decoder.sv``), main and replica unit j on the
       same bit, weak rhigh pull-downs on G and LD (``vga_pulldown``)
     - bench ``decoder`` (row ``logic_bench``, G skewed 0 to 300 ps); bench ``code_step``
       (rows ``code_step_settle``, ``code_step_cm``); bench ``startup`` with G and LD
       floating (rows ``startup_code_*``)
     - ``logic_bench`` 0 codes; the start-up lands at code 0 (3 units) at every corner; code
       steps settle in 3.15 ns worst (CI run of 06eb7cf)
   * - DR9
     - thd judged at 370 mVppd at slow_hot and 452 mVppd at fast_cold
     - medium
     - each bench finds its drive for 400 mVppd out at its own corner
     - benches ``thd`` and ``vce`` print the level; project rows ``thd_level``, ``vce_level_c0``, ``vce_level_c15`` (within 2 %)
     - met: 398 to 401 mVppd at every corner
   * - DR10
     - code 15 at 5 GHz: +2.3 dB at slow_cold, -2.4 dB at slow_hot
     - medium
     - output nodes kept short in the layout; the load fix that tracks 2VBE comes after
       the brief
     - row ``bandwidth`` on the extracted core; bench ``eye`` (transistors) beside
       ``model_eye`` at each corner
     - ``bandwidth`` met on the extracted core (5.13 GHz at slow_hot, signoff sim of
       8295d2d); transistors' eye 363 to 397 mV high and 0.90 to 0.96 UI wide over the
       corners, the model's 388 to 400 mV and 0.92 to 0.99 UI, each eye's settled level
       within 1.3 mVppd of 400 (signoff sim of the eye benches of 3286c43 with the level
       correction of c2bb00b)
   * - DR11
     - a code step 7 to 8 kicks the output common mode 0.1 to 0.28 V
     - medium
     - code on LD; the VSW follower at four times its current with three times the
       rail cap, and a cap on its gate (the tail); the spike of the 0-to-15 step is not
       mended (DR36)
     - bench ``code_step``: rows ``code_step_settle`` (at most 5 ns), ``code_step_cm``
       (at most 50 mV, on the peak of a no-signal stepping run)
     - settling met; ``code_step_cm`` open, 439 mV at typ on the step from 0 to 15
       (``signoff/pending``)
   * - DR12
     - offset sigma 78 mV at code 15; largest step 1.48 dB over 30 seeds
     - medium
     - D and QS as 4 instances per side (offset falls as the root of the count)
     - bench ``mc`` (row ``offset``), rows ``step_max_mc``
     - 4 x Nx=5 drawn: offset sigma 54.2 mV on the extracted core (52.1 mV on the schematic, CI run of bd1fe9e; 78 before), largest step over 30 samples 1.25 to 1.27 dB (CI run of 57d036b)
   * - DR13
     - drift margin 0.07 dB; rhigh overcorrects the low codes
     - low
     - margin kept through the layout (resistors split across their width); a
       code-independent correction after the brief
     - row ``gain_drift`` at each process, on the extracted core
     - met on the extracted core: ``gain_drift`` 0.54 dB worst (slow_cold), 0.49 dB (typ), 0.41 dB (fast_cold) (CI run of 57d036b)

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 26 22 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR14
     - a catch clamp alone leaves the light side rising to VCC - 0.1 V at slow_cold
     - high
     - the anti-parallel pair stays as the bound on the rising side beside the catch
       clamps
     - bench ``vce``: ``vce_max_v``, ``quad_vce_min_overdrive_v``, the followers' smallest
       VCE
     - met: the differential clamps kept as the rising side's bound; ``vce_max`` and ``follower_vce`` met
   * - DR15
     - a second transient in one deck runs with the decoder stopped
     - medium
     - thd and vce run with the decoder's outputs fixed, one process per code
     - benches ``thd`` and ``vce`` print each code's steered-unit count and the level
     - met
   * - DR16
     - 0.1 ohm in a signal-pair emitter leg takes 0.08 dB off code 15, unseen by a
       capacitance-only extraction
     - medium
     - legs equal and short from one star point each, at most about 0.05 ohm, printed by
       the layout script
     - bench ``loop`` on the extracted core with the legs added, project rows
       ``loop_shift_c0``, ``loop_shift_c15``
     - superseded by DR29: the legs then counted TopMetal2 squares only (0.002 dB); with
       every cut and metal run of each leg read from the GDS, ``loop_shift_c15`` is
       0.062 to 0.095 dB and ``loop_shift_c0`` 0.024 to 0.040 dB (commit 4c23a53)
   * - DR17
     - the model's benches would share no fit
     - medium
     - ``model/fit.tcl`` run first by each model bench in its own run folder
     - benches ``model``, ``model_temp``, ``model_eye``: rows ``model_gain``,
       ``model_drift``; each run folder holds its own ``fit/``
     - met: ``model_gain`` 0.112 dB worst, ``model_drift`` 0.523 dB worst, differing between
       processes (0.523 dB on ss, 0.375 dB on ff) (CI run of 06eb7cf)
   * - DR18
     - the registered thermometer powers up anywhere from k = 0 to 72
     - medium
     - asynchronous preset to code 0's pattern from ``por_n``; no initial values in the
       RTL
     - bench ``decoder`` (row ``logic_reset``); bench ``startup`` with the register
       starting at X
     - met: ``reset_wrong_outputs`` 0; code 0 (3 units) after both supply orders and a
       slow DVDD ramp at every corner (CI run of 06eb7cf)
   * - DR19
     - no planted fault, none on the open list
     - medium
     - each fault arrives with its part
     - the faults check of each configuration
     - all four caught (CI run of 06eb7cf): followers' RC by ``vce_max``; RL drawn short by
       ``core_gain``; RL in rsil by ``model_drift``; the reset preset to code 15 by
       ``logic_reset``
   * - DR20
     - the bias latched off at slow_cold in its first cut; no bench shows start-up
     - high
     - bench ``startup``, row ``bias_startup``; the bias loop's DC loop gain shown once
     - row ``bias_startup`` at every corner
     - met: 0.19 to 0.60 us over the five corners with DR32's figure (CI run of
       299592f; the earlier "0.15 us worst" named a run that did not give it); bias loop
       gain -42 dB (slow_cold), -15 dB (fast_hot)
   * - DR21
     - the typical-corner and logic rows stood only in the project's configuration
     - low
     - the rows moved into the locked limits
     - the lock check
     - done; the logic rows are met: ``logic_bench`` and ``logic_reset`` 0, setup slack
       0.457 ns, hold slack 0.323 ns, 0 violations (CI run of 06eb7cf)
   * - DR22
     - the crossings were not planned
     - medium
     - ``make crossings`` outside CI, its table in ``doc/crossings.md``
     - the committed table
     - table committed (``doc/crossings.md``); its misses listed on ``signoff/pending``
   * - DR23
     - an own script of two kit rules would copy a check that sign-off makes
     - low
     - not built; listed on ``signoff/pending``
     - sign-off's drc on the drawn core
     - listed
   * - DR24
     - a schematic-only slip in the core reaches no run once the core is extracted
     - medium
     - a slip in the core goes into its schematic and its layout script together; the
       first circuit fault is in a block that stays schematic
     - the faults check
     - met: the model fault (RL in rsil) is in the schematic and the layout script,
       LVS matches, and ``model_drift`` catches it on the copy's extracted core (CI run of 06eb7cf)
   * - DR25
     - the planned logic fault is caught by neither logic row
     - medium
     - ``logic_reset`` counts outputs other than code 0's pattern
     - the faults check: the preset patch against ``logic_reset``
     - met: the patch turns ``reset_wrong_outputs`` from 0 to 201 (CI run of 06eb7cf)
   * - DR26
     - an ideal IREF charges its pin to several volts with VCC at zero
     - high
     - IREF through a kit PMOS mirror from VCC; each supply order in its own process
     - row ``bias_startup``
     - met: VBN and IREF peak at 0.46 to 0.57 V (crossings)
   * - DR27
     - a reset from VCC leaves the code undefined when DVDD comes last
     - medium
     - ``vga_por``: a detector on DVDD, trip 0.76 to 0.90 V, held 130 to 450 ns; the
       co-simulation holds the register at X while DVDD is below 0.6 V
     - bench ``startup``: the steered-unit count after the later supply (rows
       ``startup_code_vcc_first``, ``startup_code_dvdd_first``, ``startup_code_dvdd_slow``)
     - met: 3 units in every order at every corner (CI run of 06eb7cf)
   * - DR28
     - a gain transient sampled 1 ns after a code change reads 0.07 to 0.12 dB low
     - low
     - each code's gain is its 100 MHz small-signal gain at its settled operating point
     - bench ``gain``; the once-only comparison in the design notes
     - met; the slot transient reads up to 0.77 dB lower at code 0 (thermal droop, listed)

Review of the drawn core, the model and the logic as built
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 26 22 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR29
     - single via cuts in the diode-signal loop (about 36 ohm a diode) and at the
       degeneration's heads, unseen by a capacitance-only extraction; with them added,
       ``loop_c0`` moves from 0.41 to 4.59 dB at typ
     - high
     - the loop tapped where it closes; via arrays sized by current on every DC
       connection; the legs counted from the GDS at the kit's high corner into the loop
       bench
     - bench ``wiring`` (rows ``rl_tap_pct``, ``re_head_pct``, ``via_cuts_min``); bench
       ``loop`` with the legs from ``layout/wiring.py`` (rows ``loop_shift_c0``,
       ``loop_shift_c15``)
     - met: ``loop_shift_c0`` at most 0.040 dB, ``loop_shift_c15`` at most 0.095 dB,
       ``rl_tap_pct`` at most 0.449 %, ``re_head_pct`` at most 0.441 %, at least 2 cuts
       (CI run of 299592f)
   * - DR30
     - one Via3 cut carries IE + IX = 6.4 mA to both RL tops, 16 times the kit's limit
     - high
     - every via array and strap sized for its worst-corner current with twice the kit's
       limit in hand, from the table of DC connections at the head of the layout script
     - bench ``wiring``: rows ``em_ratio_max`` (at most 0.5), ``feed_drop_mv``; the layout
       fault ``load_via_one_cut``
     - met: ``em_ratio_max`` at most 0.499, ``feed_drop_mv`` at most 1.38 mV; the fault
       is caught (4.0 to 4.24) (CI run of 299592f)
   * - DR31
     - the Verilog-A model has no LD pin, no register and no reset
     - medium
     - LD on the model: a master-slave pair of continuous tracking states a bit (master
       open below 40 % of DVDD, slave above 60 %), code 0 at rest with LD low, cleared
       while DVDD is below 0.8 V, with the transistor-level top's pins
     - bench ``model_ld``: rows ``model_ld_hold`` (at most 0.01 dB) and ``model_ld_step``
       (at most 0.1 dB); ``model`` keeps the static gain against the transistors
     - met: at most 4.4e-7 dB and 1.1e-8 dB over the five corners (signoff sim of
       411b8a1), with the model's neutralisation term cn that the dummy-junction CN
       needed for the fit to pass at fast_cold and fast_hot
   * - DR32
     - ``settle_us`` reads the bench's 10 us supply spacing, not the circuit
     - medium
     - ``settle_us`` is the later of the bias nodes' settling from VCC and all five
       nodes' settling from the later supply, each at 90 %; the common mode's kick when
       code 0 lands is its own figure
     - row ``bias_startup`` at every corner; figure ``startup.cm_kick_mv``
     - met: ``settle_us`` 0.19 to 0.60 us over the five corners (slow_hot worst); the kick 19.6 to 24.9 mV (row ``startup_cm_kick``, no limit) (CI run of 299592f)
   * - DR33
     - ``.ci/run`` took 123 minutes on two cores of a shared machine
     - high
     - gmin steps of 2.5 in the gain bench (22 % less CPU over five conditions, the
       same gains); the direct start and a start from the last code's operating point
       tried and not possible (design notes, "CI time")
     - ``.ci/run`` of a clean clone on two otherwise idle cores
     - open: 106 minutes on two otherwise idle cores at 299592f, 185 minutes (exit 0) at
       c2bb00b with the fifth order's benches (``ci_time_two_cores`` on
       ``signoff/pending``)

Review of the plan for the wiring, the response and the code step
------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 26 22 14

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR34
     - a code map moved for the wiring would be judged by gain, step, drift and mismatch
       runs that simulate the capacitance-only extraction without the legs
     - medium
     - the code map stays; the loop rows judge the legs counted from the GDS, and RL's
       VCC feed has a drop budget in mV
     - rows ``loop_shift_c0``, ``loop_shift_c15``, ``feed_drop_mv``
     - met: the map unchanged, the loop rows and ``feed_drop_mv`` met (CI run of 299592f)
   * - DR35
     - output straps sized for current add 1 to 3.5 fF on each output and 0.5 fF
       across, 0.1 to 0.15 GHz at slow_hot against 3 % of margin
     - medium
     - straps tapered to each section's current, heavy currents on the upper metals
       away from op and on; the wiring capacitance on op, on and between them printed
     - bench ``wiring`` (``op_wiring_ff``, ``on_wiring_ff``, ``op_on_wiring_ff``); row
       ``bandwidth`` at every corner on the new extraction
     - met: the wiring took the whole VGA to 4.79 GHz at slow_hot, and CN at 5.65 um gave
       back 5.15 GHz (CI run of 299592f). The dummy junctions that replaced CN put their
       collector-substrate capacitance, about 17 fF a side, on the outputs, where their
       bias allows it (collector on the diode node was tried: 3.18 dB at slow_cold for
       5.07 GHz); op carries 41.6 fF in the extraction, and slow_hot reads 5.13 GHz
       (signoff sim of 8295d2d); ``peaking`` on ``signoff/pending``
   * - DR36
     - complementary phases from the register move the code step's skew where no bench
       sees it
     - medium
     - both phases made in each unit's transistor-level driver from one decoder bit
       (two inverters, so the replica's IX switch still opens one stage early); cross-
       coupled NAND drivers, make-before-break both ways, tried and not taken: 135 to
       195 mV, and 1,152 more MOS devices in every bench, which CI's 120 minutes on two
       cores cannot hold
     - row ``code_step_cm`` on the peak of a no-signal stepping run, drivers at transistor
       level, at every corner
     - open: 439 mV at typ (``signoff/pending``); 6 attempts
   * - DR37
     - the two-core CI time would be taken before the runs that add to it
     - medium
     - each order times CI on two otherwise idle cores on its own last commit; the fifth
       order states its new runs' CPU time and makes room for them (the drift and model
       benches' conditions in one ngspice process each, the gain deck saving only its
       outputs)
     - ``.ci/run`` of a clean clone under ``taskset -c 0,1``, its wall time in the README;
       design notes, "CI time"
     - open: the fifth order's new runs take about 23 CPU-minutes (design notes, "CI
       time"), but the whole of CI on two cores took 185 minutes at c2bb00b
   * - DR38
     - ``em_ratio_max`` would divide counted cuts into currents typed into a table
     - medium
     - bench ``wiring`` runs its own operating point of the whole VGA at codes 0 and 15
       at each corner and sums the currents of the device terminals that the table
       names; the resistance budgets are shares of the resistors' simulated values
     - row ``em_ratio_max`` at every corner; the layout fault ``load_via_one_cut``
     - met: currents from the bench's own operating points at every corner
       (CI run of 299592f)

The lesser findings of these two reviews, as the fifth order of work leaves them:

- THD at code 0 (bench ``thd_c0``, rows ``thd_c0`` at most -40 dB and ``thd_level_c0``)
  runs at every corner: -51.5 dB at typ. The input common mode 0.1 V high runs at
  slow_cold, where the input pair's base-collector junction is most forward biased (bench
  ``gain_highcm``, the four gain rows): met, 16.78 dB at code 15. The routed logic's LVS
  runs the kit's KLayout deck in the ``flow`` bench (row ``logic_lvs_mismatches``, 0);
  ``logic_lvs`` on ``signoff/pending`` names it as the stand-in for the flow's make lvs.
- The model's temperature terms stay quadratics through -40, 27 and 125 C, with no supply
  term, no follower collector resistor and no self-heating tail: ``model_drift`` and
  ``model_gain`` are met with them. The model took its load strobe (DR31) without them,
  and a term cn from the output into the diode node for the dummy junctions; at codes 0
  and 8 it peaks 1 to 2 dB more than the transistors (``model_peaking_lower_codes`` on
  ``signoff/pending``, no limit).
- ``switch_vds`` still reads the wired groups' on-switches; a steered unit's off-switch
  is not read.
- The code-step bench's reference level is still taken 7 to 10 ns after the step, within
  two thermal time constants, in its signal run; its no-signal run reads the common
  mode's peak against its value in the last nanosecond of each 5 ns hold.
- The README and the datasheet name the CI run of 35819c3, whose figures are those of
  the run of c2bb00b, this order's last code commit.
- The power-up VCE (``startup_vce``) is mended at its cause: VBB is held up with VCC until
  VSW is up, so the balance emitters sit a VBE under VCC, and a start-up sink draws IE
  through RL meanwhile; both are off in operation. 1.463 V at slow_cold and 1.478 V at
  fast_cold, the signal pair, against 1.5 V. Both hold with the startup bench's reference,
  a PMOS mirror on VCC whose current lies below 100 uA at the slow corners; a 100 uA
  reference that follows VCC's ramp takes the output followers' VCE above 1.5 V during
  power-up, failing the row.
- Conditions named at 95c4bb5 (signoff sim at slow_cold, decks edited): 100 uA following
  VCC gave the followers 2.375 V of VCE at power-up; at DC, code 0 at ss drifted 0.606 dB
  (27 C, 2.5 V to 125 C, 2.375 V).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 26 22 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - the follower tails see up to 1.7 V
     - high
     - sg13_hv_nmos tails and VBF diode
     - project rows ``follower_tail_vds``, ``switch_vds``
     - met (sign-off run)
   * - 2
     - the model's temperature behaviour is never checked against the transistors
     - medium
     - one parameter set per process, compared without refitting at -40, 27 and 125 C
     - bench ``model`` (row ``model_gain``): the fit at the corner's process, then every
       code at -40, 27 and 125 C beside the gain bench's figures
     - met: 0.112 dB worst (slow_cold, code 9 at 125 C), 0.052 dB on ff (CI run of 06eb7cf)
   * - 3
     - extracted-core runs would drop the wiring outside the core
     - medium
     - wire loads split into inside and outside parts; only the inside part goes with
       the extracted core
     - the top netlist and the core's simulation netlist
     - met: ``Cw_op``, ``Cw_on`` in the core's schematic, gone with its extraction; ``Cw_*_out`` in the top
