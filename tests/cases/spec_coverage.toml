# Every item of ../shared/specification.md (copied in tests/fixtures/specification.md), each held by named
# tests or by rows of unmet.toml (or both, where it is built in part). `item` is the start
# of the item's text; tests/test_unmet.py requires every item matched by exactly one entry,
# every named test written and every named row in unmet.toml.

# -- Inputs
[[item]]
item = "A hand-written CDL netlist per cell"
tests = ["tests/test_netlist.py::test_good_file_cells_in_order", "tests/test_netlist.py::test_bad_file", "tests/test_build.py::test_library_cells_clean"]

[[item]]
item = "A rule table read at run time from the kit's KLayout DRC deck"
tests = ["tests/test_rules.py::test_values_are_the_kits", "tests/test_rules.py::test_raised_rule_grows_geometry"]

[[item]]
item = "One template file, fixed and documented"
tests = ["tests/test_rules.py::test_template_the_rules_cannot_meet", "tests/test_build.py::test_fill_widths"]

# -- Outputs per cell
[[item]]
item = "GDS (built, never committed); LEF with our own SITE"
tests = ["tests/test_build.py::test_reports_written", "tests/test_views_lef_verilog.py::test_lef_has_site_and_every_macro_and_pin", "tests/test_lef_pin_kinds.py::test_lef_pins_follow_pininfo", "tests/test_views_lef_verilog.py::test_committed_verilog_is_fresh", "tests/test_characterise.py::test_committed_equal_fresh", "tests/test_div23_views.py::test_datasheet_says_what_it_was_characterised_on"]
rows = ["liberty-arcs-true", "ci-datasheets"]

# -- Invariants
[[item]]
item = "Every gate a straight rectangle."
tests = ["tests/test_deck.py::test_bent_gate", "tests/test_build.py::test_every_gate_of_every_library_cell_is_straight"]

[[item]]
item = "Every pin on Metal1 on a declared track"
tests = ["tests/test_deck.py::test_pin_half_track_off_grid", "tests/test_deck.py::test_pin_with_too_few_access_points", "tests/test_build.py::test_dynamic_cells_clean"]

[[item]]
item = "No dynamic node routed on Metal2."
tests = ["tests/test_deck.py::test_dynamic_node_on_metal2", "tests/test_deck.py::test_dynamic_coupling"]

[[item]]
item = "Identical netlists give identical GDS."
tests = ["tests/test_build.py::test_identical_netlists_give_identical_gds"]

# -- First-release cells
[[item]]
item = "n-type and p-type dynamic AND2, OR2, XOR2."
tests = ["tests/test_build.py::test_dynamic_cells_clean", "tests/test_dynamic_function.py::test_extracted_cell_computes_its_function"]

[[item]]
item = "n-type and p-type full-adder Carry and Sum cells."
tests = ["tests/test_build.py::test_dynamic_cells_clean", "tests/test_dynamic_function.py::test_extracted_cell_computes_its_function", "tests/test_fcr.py::test_zipper_check_passes_on_true_circuit"]

[[item]]
item = "The two-transistor FCR switch gated by CLKB."
tests = ["tests/test_fcr.py::test_zipper_check_passes_on_true_circuit"]
rows = ["fcr-charge-share"]

[[item]]
item = "Static output inverters."
tests = ["tests/test_build.py::test_library_cells_clean", "tests/test_static_function.py::test_extracted_cells_agree_with_verilog"]

[[item]]
item = "TSPC DFF; TSPC DFF with reset; TSPC divide-by-2"
tests = ["tests/test_tspc.py::test_extracted_flop_captures_on_the_rising_edge", "tests/test_div2_views.py::test_extracted_cell_and_verilog_model_agree", "tests/test_div23_views.py::test_netlist_and_verilog_model_agree", "tests/test_dividers.py::test_dividers_clean_in_kit_drc_and_lvs"]

[[item]]
item = "Row cells: inverters x1 and x4, buffer x2"
tests = ["tests/test_build.py::test_library_cells_clean", "tests/test_characterise.py::test_tie_cells_hold_their_rail", "tests/test_characterise.py::test_decap_capacitance_and_leakage", "tests/test_characterise.py::test_tap_and_fill_do_not_leak"]

[[item]]
item = "The n and p versions of each gate of similar area"
tests = ["tests/test_fcr.py::test_report_generators_run", "tests/test_unmet.py::test_every_np_pair_out_of_goal_has_a_row"]
rows = ["ci-report-np-area"]

# -- How it works
[[item]]
item = "Diffusion-sharing Euler paths with networkx."
tests = ["tests/test_build.py::test_unseen_netlists_build_clean", "tests/test_build.py::test_library_cells_clean", "tests/test_corpus.py::test_every_corpus_netlist_builds_or_is_refused_clearly", "tests/test_fold.py::test_a_stack_over_the_finger_is_folded_into_copies_of_the_stack"]

[[item]]
item = "OR-Tools orders the columns to maximise pin access."
rows = ["column-order-or-tools"]

[[item]]
item = "A channel plan emitted as JSON."
tests = ["tests/test_build.py::test_reports_written"]

[[item]]
item = "Ruby macros in klayout -b draw the cell"
tests = ["tests/test_build.py::test_identical_netlists_give_identical_gds", "tests/test_rules.py::test_raised_rule_grows_geometry"]

[[item]]
item = "Our own Ruby deck flags off-track pins"
tests = ["tests/test_deck.py::test_pin_half_track_off_grid", "tests/test_deck.py::test_pin_with_too_few_access_points", "tests/test_deck.py::test_dynamic_node_on_metal2"]

# -- Proof
[[item]]
item = "ngspice on Magic-extracted netlists at typical and slow corners."
tests = ["tests/test_dynamic_function.py::test_extracted_cell_computes_its_function", "tests/test_static_function.py::test_extracted_cells_agree_with_verilog", "tests/test_tspc.py::test_extracted_flop_captures_on_the_rising_edge"]

[[item]]
item = "The full-adder vectors (1,1,0), (1,0,1), (0,1,1)"
tests = ["tests/test_fcr.py::test_zipper_check_passes_on_true_circuit"]

[[item]]
item = "The dividers divide correctly over a swept input clock."
tests = ["tests/test_dividers.py::test_divides_over_a_range_and_fails_above_it", "tests/test_dividers.py::test_chain_divides_by_every_modulus"]
rows = ["ci-report-dividers"]

[[item]]
item = "Delay characterised as max(D1-0, D0-1) at fan-out 4."
tests = ["tests/test_unmet.py::test_every_fo4_figure_behind_its_anchor_has_a_row"]
rows = ["fo4-inv_x1", "ci-report-delay"]

[[item]]
item = "Cn and Cp measured from extraction; the paper's reduction factor"
tests = ["tests/test_fcr.py::test_eq15_forms_agree_and_match_the_papers_example", "tests/test_fcr.py::test_report_generators_run"]
rows = ["ci-report-fcr", "fcr-energy-saving", "independent-bench"]

[[item]]
item = "OpenROAD places and routes a demonstrator on our rows"
tests = ["tests/test_demo.py::test_detailed_route_zero_drvs", "tests/test_demo.py::test_routed_adder_adds_and_divides"]
rows = ["demo-timed-to-spec", "ci-report-demo"]

# -- Faults that must fail
[[item]]
item = "The FCR switch gated by CLK instead of CLKB."
tests = ["tests/test_fcr.py::test_zipper_check_fails_with_switch_on_clk"]

[[item]]
item = "D and CLK swapped on the TSPC DFF."
tests = ["tests/test_tspc.py::test_swapped_d_and_clk_caught"]

[[item]]
item = "The only contact of a precharge device removed."
tests = ["tests/test_fcr.py::test_precharge_contact_removed_is_caught"]

[[item]]
item = "A pin pushed one half-track off grid."
tests = ["tests/test_deck.py::test_pin_half_track_off_grid"]

# -- What CI checks on every landing
[[item]]
item = "Every cell rebuilt from source."
tests = ["tests/test_build.py::test_library_cells_clean"]

[[item]]
item = "The kit's run_drc.py with --no_density"
tests = ["tests/test_build.py::test_library_cells_clean", "tests/test_abutment.py::test_every_abutment_clean"]

[[item]]
item = "LVS (the kit's KLayout deck, or Magic with netgen)"
tests = ["tests/test_build.py::test_library_cells_clean", "tests/test_extract.py::test_every_row_cell_matches_uniquely", "tests/test_extract.py::test_every_dynamic_cell_matches_uniquely"]

[[item]]
item = "ngspice on a netlist with Magic or klayout-pex parasitics matches the Verilog model"
tests = ["tests/test_static_function.py::test_extracted_cells_agree_with_verilog", "tests/test_dynamic_function.py::test_verilog_agrees_with_extracted_netlist", "tests/test_div2_views.py::test_extracted_cell_and_verilog_model_agree", "tests/test_characterise.py::test_tie_cells_hold_their_rail"]

[[item]]
item = "Row cells: OpenSTA reads the Liberty; OpenROAD places and routes a block"
tests = ["tests/test_characterise.py::test_opensta_reads_clean", "tests/test_demo.py::test_kit_drc_zero", "tests/test_demo.py::test_kit_lvs_match", "tests/test_demo.py::test_every_library_cell_in_row_all"]

[[item]]
item = "The committed LEF and Liberty equal the regenerated ones"
tests = ["tests/test_views_lef_verilog.py::test_committed_lef_is_fresh", "tests/test_characterise.py::test_committed_equal_fresh", "tests/test_characterise.py::test_resimulation_within_10_percent", "tests/test_sequential_constraints.py::test_committed_liberty_agrees_with_the_bench", "tests/test_clock_to_q.py::test_table_corners", "tests/test_state_leakage.py::test_liberty_leakage_is_the_stopped_cells_dissipation", "tests/test_kit_copy.py::test_our_cells_copy_no_kit_cell"]
rows = ["ci-liberty-div23", "independent-bench", "independent-bench-every-point"]

[[item]]
item = "Damaged copies that LVS alone must fail"
tests = ["tests/test_lvs_alone.py::test_lvs_alone_catches_size_and_port_order", "tests/test_gates_layout.py::test_netgen_width_tolerance", "tests/test_gates_layout.py::test_kit_lvs_width_exact", "tests/test_gates_layout.py::test_netgen_length_tolerance", "tests/test_gates_layout.py::test_kit_lvs_length_exact"]

[[item]]
item = "Damaged copies, each caught"
tests = ["tests/test_build.py::test_damage_metal1_spacing_caught_by_kit_drc", "tests/test_fcr.py::test_precharge_contact_removed_is_caught", "tests/test_damage.py::test_swapped_inputs_caught", "tests/test_damage.py::test_inner_node_cut_caught", "tests/test_views_lef_verilog.py::test_check_lef_catches_pin_moved_one_m2_pitch", "tests/test_characterise.py::test_halved_table_is_caught", "tests/test_sequential_constraints.py::test_halved_setup_is_caught"]

[[item]]
item = "CI ends within 60 minutes."
tests = ["tests/test_unmet.py::test_ci_report_over_the_hour_has_a_row"]

# -- Next release
[[item]]
item = "A PNS selector: picks n or p variants"
rows = ["pns-selector"]

[[item]]
item = "A 4/5 dual-modulus prescaler macro."
rows = ["prescaler-4-5"]
