Design review
=============

The plan of the driver was reviewed before any design work. Each finding below names the failing case,
its severity, the fix, and the test or run that covers it, or the later part that will bring the cover.
Findings 18 to 22 come from a later review of the laser, eye and swing-reference work, findings 23 to
29 from a review of the network bound and the work after it, and finding 30 from a transient of a chain of
extracted CML buffers. All stand in the first table. A severity is critical where a requirement could not be met as planned, and major where it would be met
only with luck. The voltages and currents quoted in the failing cases are the review's own. The second table holds the cases of a second review of the plan, which was done by
reading the plan and the specification.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 33 33

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A beta helper puts two VBE across the mirror's reference, 1.46 to 1.73 V against the 1.4 V limit.
     - critical
     - No helper. A common-base npn13G2, biased one VBE plus 0.25 V above the base line, holds the
       reference's collector, and an hv NMOS follower on VCC drives the base line. The reference's VCE is
       about one VBE plus 0.25 V.
     - ``test_netlist_has_no_stacked_beta_helper``; rows ``headroom_low`` and ``headroom_high``; the
       static check, which ``test_beta_helper_across_the_reference_fails`` shows refusing a simulated
       helper, and which ``tats netlist`` runs before it writes the netlist.
   * - 2
     - Followers with their collectors on VCC sit across 1.9 to 2.35 V.
     - critical
     - The only npn follower in ``ldd_out`` is the VCCL follower, whose VCE is about 1.0 V by design. The
       base-line driver is an hv NMOS. VCCL is brought out for the pre-driver's followers.
     - ``headroom_high``; the static check, which ``test_follower_on_vcc_fails`` shows refusing a follower
       on VCC. The CML buffer's followers have their bases at the VCC-side levels, so their collectors are on
       VCC and their VCE is one VBE plus at most the swing. The static check covers every follower of the CML
       chains in every state at the four extremes (``tats netlist``, ``netlists/cml_levels.csv``,
       ``test_chains_as_sized_pass``), and ``test_pair_driven_from_followers_with_its_loads_on_vcc_breaks_bvceo``
       shows it refusing the follower-driven pair. The pre-driver's followers come with the pre-driver.
   * - 3
     - Switch and tail levels came from a follower chain and the cascode level from a divider, and drift
       apart with supply and temperature.
     - critical
     - The switch base level is a replica of the cascode reference (the same divider and diode form), so
       the switch and tail VCE follow the cascode emitter. The replica is the port VREP.
     - ``headroom_low`` and ``headroom_high`` at −40 °C and 125 °C at each corner's supply;
       ``test_levels_keep_headroom_at_the_extremes``.
   * - 4
     - High VCC with heat puts CML tails past 1.4 V, and no corner covered it.
     - critical
     - The headroom rows run at 3.465 V and 125 °C. The CML tails come with the swing reference.
     - ``headroom_high`` at fast_cold and 125 °C; the static check at the four extremes of supply and
       temperature under each of the three model sets. Every CML tail and follower source is degenerated
       by a drop sized at 3.465 V and 125 °C and checked at 3.135 V and −40 °C (``test_degeneration_by_hand``,
       ``test_degeneration_at_its_headroom_floor``). The static check of the CML chains passes with a worst
       VCE of 1.297 V (``tats check`` at commit a3bc648), and
       ``test_tail_without_its_degeneration_breaks_bvceo`` shows it refusing tails with 0.1 V of degeneration.
   * - 5
     - The overshoot budget used the pre-driver's edge, not the edge of the current in the bond wire.
     - critical
     - A snubber of RL (25 Ω) in series with a cap_cmim from each collector to VCC. The cap was first the
       least that kept the bound with 5 % of margin (2.18 pF), and is now Lpkg/RL² (0.80 pF, finding 23).
       The bound drives the collector network with the pair's own edge, computed from the pair's window
       and the 130 ps drive (finding 24).
     - ``test_bond_wire_edge_and_snubber_current_agree_with_ngspice`` (the network's bond-wire edge and
       snubber current within 5 % of ngspice on the same network) and the other tests of
       ``tests/test_bound.py`` and ``tests/test_network.py``; rows ``vce`` and ``breakdown`` of the
       ``breakdown`` bench; the fault ``no_snubber``, which the ``vce`` row does not catch (see the design
       note Output stage, section Breakdown bench).
   * - 6
     - A fast disable edge overshoots past BVCEO.
     - major
     - The tail is never switched; the burst enable acts in the pre-driver.
     - Later part: the pre-driver and the ``breakdown`` bench with enable and disable edges.
   * - 7
     - Enable settling is slow at low ISET.
     - major
     - The tail and its reference run whenever VCC is up, as built in ``ldd_out``.
     - Later part: the ``settle`` row at ISET = 30 uA and 300 uA.
   * - 8
     - The shrunk cascode trips only on current density, and a clamped Vsat lookup would accept it.
     - major
     - The bound checks J against ICMAX on its own and refuses a lookup outside its table.
     - ``test_shrunk_cascode_is_refused_through_icmax``, ``test_lookup_below_the_table_is_refused``,
       the table tests of ``tests/test_npn_table.py``, ``test_shrunk_cascode_is_refused_by_the_bound``
       (the fault's own patch on a copy). The planted fault ``shrunk_cascode`` is not caught by the
       ``breakdown`` row, whose transient stops at tt and fast_cold as the lone cascode runs away
       thermally; it stands in ``signoff/pending`` (see the design note Output stage, section Planted
       faults).
   * - 9
     - The laser lases while the driver is disabled.
     - major
     - When disabled, the pre-driver forces the laser-side switch on and the bias is switched off.
     - Later part: the burst enable and the ``dark`` row (see case 1 of the second review).
   * - 10
     - The 0.6 mA keep-alive on each pin fails a 0.3 mA limit on pin current at ISET = 0.
     - major
     - ``imod.zero_ma`` is the modulation amplitude, the absolute difference of the pin current with data
       high and low, and the bench lists it in ``as_printed``.
     - ``test_imod_matches_the_sizing_model``; row ``imod_zero``.
   * - 11
     - With one reference instance the ×100 mirror has too little mismatch margin for ten samples.
     - major
     - Four Nx = 1 reference instances against forty Nx = 10 tail instances at equal current density.
       The gain is sized for 30 mA at slow_hot and for 30 mA plus three sigma at typical, with 1 % of
       model margin. The sizing's sigma (1.13 %, from ``tats size`` at commit 9243a10) counts the kit's
       10 % IS sigma and a 1.5 % rppd sigma.
     - ``test_mismatch_sigma_by_hand``, ``test_tail_resistor_by_hand``; row ``imod_full`` over ten samples.
   * - 12
     - The CI budget did not close at the measured simulation speed.
     - major
     - Each bench's run time is measured at every corner before it joins CI.
     - The run times of ``imod`` and ``headroom`` in the design note Output stage, section Measured
       figures; CI's wall time in every closing note.
   * - 13
     - The PCell's Metal1 bars and Metal2 emitter plate are far over their current rating at 10 mA.
     - major
     - Every bar of the 30 mA groups is strapped along its whole length with via columns sized for its
       current.
     - The current-density check that ``tats layout`` runs on the GDS and its current map (every drawn
       wire, PCell bar and via array), and the tests of ``tests/test_layout_density.py``.
   * - 14
     - The laser model settles on a negative photon density.
     - major
     - The photon density is clamped smoothly at zero in the stimulated term of both equations, and so is
       the compression factor 1 − ε'S', whose sign change gave a second false solution (see the design
       note Laser model, section Clamps).
     - Row ``laser_light_min`` of the ``laser`` bench (DC sweeps up and down, and both lasers of the
       reference load with the driver's data high and low, at every corner);
       ``test_light_min_is_the_least_of_both_sweeps``, ``test_deck_in_ngspice_meets_every_laser_row``.
       The ``eye`` bench's transients, with both lasers in the reference load, completed at every corner
       and sample.
   * - 15
     - The relaxation-frequency check cannot pass as written.
     - major
     - The check compares the natural frequency from a two-pole fit of the small-signal response with
       Table II within 25 %, and the threshold from straight-line fits of the DC sweeps with equation 11
       within 2 %, each by a rule stated in ``tats.laser``.
     - Rows ``laser_fn_125``, ``laser_fn_175``, ``laser_fn_225``, ``laser_threshold_up`` and
       ``laser_threshold_down``; ``test_hand_natural_frequency_against_the_simulated_one``,
       ``test_a_third_pole_past_the_limit_is_refused``, ``test_threshold_needs_a_kink``,
       ``test_threshold_needs_a_straight_line_above_it``,
       ``test_a_sweep_that_never_reaches_threshold_fails_without_a_figure``.
   * - 16
     - The tail mirror's base line is kicked at each crossing.
     - major
     - 5 pF on the base line and an hv NMOS follower biased at 1.8 mA, as sized in ``ldd_out``.
     - ``test_base_line_decoupling_and_driver``; rows ``eye`` and ``eye_corners`` of the ``eye`` bench.
   * - 17
     - IR drop in the ground shared by the mirror's reference and tail moves the gain unseen.
     - major
     - The reference's emitter resistors return to the tail's ground through a Kelvin connection.
     - The ground-return check that ``tats layout`` runs on the drawn metal, with a hand calculation of
       one bus section in ``tests/test_layout_density.py``.
   * - 18
     - A follower whose base sits at the VCC-side high level cannot take its collector from VCCL (it
       saturates), and a pair driven from a follower on VCC, with its loads on VCC, sees about two VBE across
       its off transistor.
     - critical
     - ``tats.sizing.cml`` writes a level table for each chain that the pre-driver and the selector will use
       (gate to gate, gate to follower to gate, and the series-gated pair's lower level) at the four extremes
       of supply and temperature under each model set, and the static check covers every device in every
       state of it. Followers have their collectors on VCC, and only the selector's lower pair takes
       follower levels.
     - ``tats netlist`` (``netlists/cml_levels.csv``, lowest VCE of a conducting npn13G2 0.4325 V, worst VCE
       1.297 V, at commit a3bc648); ``test_chains_as_sized_pass``;
       ``test_pair_driven_from_followers_with_its_loads_on_vcc_breaks_bvceo``;
       ``test_follower_chain_drives_the_lower_pair_from_the_followers``.
   * - 19
     - A CML high level is the load rail, so at slow_hot it sits 165 mV below nominal for any gate, and a
       study that mixed the supply into process would show −55 % for every gate.
     - major
     - The swing study runs at 3.3 V over process (the three corners and the passive-against-transistor
       crossings) and 27 to 80 °C, takes the levels from the load rail as VCC − V, and reports the supply as
       a column of its own, with the columns ΔV_HIGH and ΔV_LOW as in the paper's Table I.
     - ``python3 -m tats.swing_study`` and ``doc/swing_study.rst``; ``tests/test_swing.py``.
   * - 20
     - A control gate whose tail is set by one rppd from VCC has the swing (RL/R)·(VCC − VBE), in which the
       sheet resistance cancels, so it cannot stand for the paper's resistor-load gate.
     - major
     - The control gate (``tats.sizing.cml.control_circuit``) has the buffer's pair, loads and followers and
       takes its tail and follower currents from fixed bench sources at the nominal values, so its swing
       carries the full spread and temperature coefficient of rppd.
     - ``doc/swing_study.rst``; ``test_control_has_no_tail_device``.
   * - 21
     - A project row of a new cell, or a planted fault, that is not met yet could stand neither unlisted nor
       in the pending list, which the lock refuses to extend.
     - major
     - The locked pending list holds ``ldd:spec:laser_*``, ``ldd:spec:swing_ref_*``, ``ldd:spec:cml_*`` and
       ``ldd:faults:*``, and the rows of the swing reference and the CML buffer are named ``swing_ref_*`` and
       ``cml_*`` to match.
     - ``signoff/ldd.toml`` rows ``swing_ref_current``, ``swing_ref_current_27_80``, ``swing_ref_startup``,
       ``cml_swing`` and ``cml_swing_27_80``; ``signoff lock``.
   * - 22
     - The eye centre was taken at the phase of the largest opening. The pattern holds both 11 and 00, so
       with inverted data the least one minus the greatest zero is −30 mA at every phase, the search settles
       on a tie near a crossing, and an inverted pattern counts 6 to 9 errors, not 14. The same search puts
       a flat-topped eye's centre near 0.28 UI.
     - major
     - The eye centre is half a UI after the circular mean phase of the pin current's mid-level crossings
       in the pattern, and the whole bits of latency come from matching those crossings to the transmitted
       transitions, so neither depends on the data's polarity. ``bit_errors`` and ``eye_ma`` are taken
       there, with data high meaning current high at OUTP and no automatic inversion.
     - ``test_inverted_pattern_counts_every_bit`` (14 errors at the upright pattern's centres),
       ``test_trapezoid_by_hand``, ``test_latency_either_side_of_half_a_ui_gives_the_same_figures`` and the
       other tests of ``tests/test_eye.py``; rows ``nrz_errors``, ``eye`` and ``eye_corners`` of the ``eye``
       bench.

   * - 23
     - The bound in its first form, (BVCEO − Vsat)/(RL + 2·Lpkg/tI), forced a 2.19 pF snubber. That
       network is overdamped, leaves a tail of about 100 ps on each edge of the pin current, and the eye at
       slow_hot came to 24.35 mA against 25 mA.
     - major
     - The snubber is Rs = RL and Cs = Lpkg/RL² (25 Ω and 0.80 pF), a constant-resistance network with the
       bond wire, and the bound takes the collector network's own response (finding 24).
     - Row ``eye_corners`` (30.22 mA at slow_hot, CI at commit 90052f5);
       ``test_snubber_is_the_constant_resistance_pair``, ``test_constant_resistance_snubber_gives_rl_at_every_ramp``.
   * - 24
     - A network bound of the pad, the snubber, the bond wire and RL alone predicts 25 Ω, while the
       reflection from the laser module moves the collector further, with its peak about 350 ps after
       the edge, so it would bound nothing.
     - major
     - ``tats.bound.network`` holds the back termination, the line as a delay, the module and the laser's
       small-signal resistance dark and lit, and drives them with a ramp up, a hold, a ramp down and a
       hold of several round trips.
     - ``test_reference_load_agrees_with_ngspice`` (28.805 Ω both, at commit 90052f5), ``test_block_excursion_stays_under_the_bound``
       (0.9429 V predicted against 0.9228 V in the block at fast_cold, same commit), the hand cases of
       ``tests/test_network.py``, and ``test_just_past_the_bound_is_refused_and_just_inside_passes``.
   * - 25
     - The fault ``shrunk_cascode`` stopped every transient of the ``breakdown`` bench with a time step
       too small in its lone Nx = 1 cascode, so the row gave no figure and the fault was not caught.
     - major
     - The bench judges the operating points of every static state first and runs no transient when one
       is already past a limit, printing ``static_only = 1``. The tool's own bound is a second entry,
       ``shrunk_cascode_bound``.
     - Fault ``shrunk_cascode`` caught by ``breakdown`` (static stress 3.0 to 5.1, CI at commit 90052f5) and
       ``shrunk_cascode_bound``; row ``breakdown_transient``; ``test_shrunk_cascode_is_past_icmax_before_any_transient``,
       ``test_static_state_past_a_limit_runs_no_transient`` and the other static tests of
       ``tests/test_breakdown.py``.
   * - 26
     - The plan's CI budget undercounted the set-up, took targets for run times and left out benches and
       the faults' own rebuilds, so it did not close on two cores.
     - major
     - Measured times go into each closing note and the plan's table. ``make test`` runs pytest-xdist with
       one worker a core and one ngspice thread a run, and a test that needs an extracted netlist is a
       ``signoff`` bench.
     - ``.ci/run`` step times (at commit 90052f5 on a clean clone: install 2 s, build 41 s, test 165 s,
       signoff 123 s, 5 min 31 s in all on eight cores); the ``Makefile``'s ``test`` target; ``test_no_module_of_the_package_imports_in_a_circle``
       for the layered bench modules that came with it.
   * - 27
     - A run of the eye deck with a pattern of about 50 ns, on the extracted stage with the bench's RC drive,
       stopped at typical at 47.1 ns with a time step too small in a tail device.
     - major
     - Not fixed yet. The eye deck is to complete long runs at every corner once it drives the data inputs,
       with its settings named in the design note.
     - Not covered yet. It comes with the benches through the data inputs, which wait for the operating
       point of the whole cell (``doc/predriver.rst``, What stops the cell).
   * - 28
     - No collector rail keeps the switch-base followers under 1.4 V at both extremes: VCC gives 2.38 V and
       VCCL 1.46 V at 3.465 V and 125 °C, and two followers from VCC cannot reach VREP at 3.135 V and −40 °C.
     - major
     - One follower from each load node, with a shift that follows VCC − VREP − VBE, and the followers'
       collectors on VRAIL, a rail (1 − k)·(VCC − VREP − VBE) above VREP (``doc/predriver.rst``). The rail is
       0.59 to 0.99 V above VREP, not 0.9 V, since VCC is only 1.72 V above VREP at 3.135 V and −40 °C.
     - ``python3 tests/cases/predriver_schematic.py op`` on the schematic at commit 482286d (VRAIL − VREP 0.59 to 0.99 V, switch
       base within −13 and +28 mV of VREP, at the operating points that converged); ``tests/test_predriver.py``.
       The static check and ``headroom`` rows wait for the whole cell.
   * - 29
     - With the pattern shifted by half its length on the unselected input, a stuck SEL gives a waveform that
       the eye measurement cannot align, and it refuses instead of counting errors.
     - minor
     - Not fixed yet. The unselected input is to carry the complement of the selected stream, so that a stuck
       SEL gives 14 bit errors.
     - Not covered yet. It comes with the ``eye`` bench through the data inputs and the fault ``sel_stuck``.
   * - 30
     - The buffer's tail is sized for a 40 ps edge at fan-out 2 without coupling capacitance, and the
       extracted buffer misses it.
     - minor
     - The design note calls 40 ps a sizing target.
     - Not covered. No bench measures the edge.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 20 40

   * - #
     - Case
     - Status
     - Rule and cover
   * - 1
     - With a low ISET the disabled stage pulls too little current from the laser. It held: with data low
       (laser-side switch on) and the laser bias off, the laser carried 22.1 mA at ISET = 30 uA and
       23.7 mA at ISET = 0 at tt, and 23.4 mA and 25.0 mA at fast_cold, against a 20.8 mA threshold.
     - not built yet
     - While disabled, the laser-side pull-down is topped up to at least 18 mA whatever ISET is, and
       ``dark_ma`` is the worst over ISET = 0, 30 and 300 uA. It comes with the burst enable, and the row
       ``dark`` stays pending until then.
   * - 2
     - The enable bench as planned ends 6 ns after the edge, so a 10 ns settling limit could not be
       exceeded, and a slow drift would be hidden. It held for the plan.
     - not built yet
     - The enable bench runs to at least 17 ns after the edge, takes the data-driven level from a run that
       is always enabled, and fails when the output is outside the band at the end. It comes with the
       burst enable; ``settle`` stays pending.
   * - 3
     - No bench operates the selector's second path. It held for the plan.
     - not built yet
     - The pattern runs through each path with other data on the other input, both counted in
       ``bit_errors``, and both SEL levels join the static check, ``headroom`` and ``breakdown``. It comes
       with the selector, which stays pending.
   * - 4
     - The plan named no laser output and no data polarity. It held for the plan.
     - fixed
     - OUTP is the laser output. Data high (INP above INN) turns its switch off and lights the laser. The
       pin current is the current out of the pin, so the amplitude is positive for the right polarity and
       a swapped polarity gives about −31 mA, which ``test_imod_sees_swapped_data_as_negative`` checks.
       The eye bench, when it comes, counts bit errors against this polarity with no automatic inversion.

The figures of case 1 come from ``python3 tests/cases/dark_low_iset.py`` on the schematic of
``ldd_out`` (data low, laser bias source at 0), run at commit 9c9894c. As a hand check at ISET = 0 and
3.3 V, the laser takes (3.3 − 1.0)/95 = 24.2 mA from the supply less 50/95 of the 0.6 mA keep-alive,
about 23.9 mA, against the 23.69 mA simulated.
