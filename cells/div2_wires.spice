* Wiring of the drawn cell, by the subcircuit that each net belongs to. make netlist adds each block
* before the .ends of its subcircuit in build/cells/div2_wired.spice, which the loop simulates until
* the extraction of the drawn cell takes its place.

* div2_latch
xw_regen regen vss cparasitic C=10f
xw_gate_regen gate_regen vss cparasitic C=10f
xw_tail tail vss cparasitic C=10f
xw_pckb pckb vss cparasitic C=15f
xw_itrack itrack vss cparasitic C=10f
xw_phold phold vss cparasitic C=10f
xw_gleg3 gleg3 vss cparasitic C=2f
xw_gleg2 gleg2 vss cparasitic C=2f
xw_gleg1 gleg1 vss cparasitic C=2f
xw_gleg0 gleg0 vss cparasitic C=2f

* div2_bias
xw_dref dref vss cparasitic C=5f
xw_boost boost vss cparasitic C=3f
xw_settled settled vss cparasitic C=3f
xw_tail_boost_sink tail_boost_sink vss cparasitic C=2f
xw_mirror_gate mirror_gate vss cparasitic C=2f
xw_mirror_source mirror_source vss cparasitic C=2f
xw_tail_boost_source tail_boost_source vss cparasitic C=2f
xw_diode_source diode_source vss cparasitic C=2f
xw_timer timer vss cparasitic C=2f
xw_timer_b timer_b vss cparasitic C=2f
xw_timer_buffered timer_buffered vss cparasitic C=2f
xw_load_boost_supply load_boost_supply vss cparasitic C=2f
xw_load_boost_source load_boost_source vss cparasitic C=2f
xw_load_boost_sink load_boost_sink vss cparasitic C=2f
xw_en_b en_b vss cparasitic C=2f
xw_repm repm vss cparasitic C=1f
xw_reps reps vss cparasitic C=1f
xw_dtrack dtrack vss cparasitic C=3f
xw_track_total track_total vss cparasitic C=2f
xw_track_leg0 track_leg0 vss cparasitic C=1f
xw_track_leg1 track_leg1 vss cparasitic C=1f
xw_track_leg2 track_leg2 vss cparasitic C=1f
xw_track_leg3 track_leg3 vss cparasitic C=1f
xw_track_leg4 track_leg4 vss cparasitic C=1f
xw_track_leg5 track_leg5 vss cparasitic C=1f

* div2
xw_ip ip vss cparasitic C=20f
xw_in in vss cparasitic C=20f
xw_qp qp vss cparasitic C=20f
xw_qn qn vss cparasitic C=20f
xw_ckp ckp vss cparasitic C=30f
xw_ckn ckn vss cparasitic C=30f
xw_vbias vbias vss cparasitic C=10f
xw_pbias pbias vss cparasitic C=10f
xw_vregen_m vregen_m vss cparasitic C=5f
xw_vregen_s vregen_s vss cparasitic C=5f
xw_itrack_m itrack_m vss cparasitic C=5f
xw_itrack_s itrack_s vss cparasitic C=5f
