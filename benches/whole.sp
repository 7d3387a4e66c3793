invaric whole: ivr_core with ivr_cal (Icarus, by d_cosim), supply ramp, rst_n from a delayed supply-good
* The whole circuit calibrates itself and converts: every analog block as transistors, the logic acting.
* Figures (printed by scripts/whole_post.tcl from whole.dat): k_us_per_pf from the confirming trial's
* periods, (T_REF - T_DUM) / 10 pF; valid, t_valid_us (from VDD reaching 90 %), code, cal_err; the first
* SENS period after valid (design review R11) and K read from it.
* Parameters: csens (sensor), tramp (VDD ramp), trst (rst_n after VDD is good), tstop.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/ivr_ref.spice
.include cells/ivr_ladder.spice
.include cells/ivr_mirror.spice
.include cells/ivr_comp.spice
.include cells/ivr_latch.spice
.include cells/ivr_switch.spice
.include $ROOT/cells/ivr_core.spice
.include $ROOT/benches/inc/calib.inc
.model ivr_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ivr_cal_cosim.vvp"]
.param vdd=1.8
.param csens=47p
.param tramp=10u
.param trst=10u
.param tstop=950u
.tran 10n {tstop}
.control
set num_threads=1
save out sel_ref sel_dum sel_sens valid cal_err t5 t4 t3 t2 t1 t0 vdd sens cpar
run
set wr_singlescale
set wr_vecnames
wrdata whole.dat out sel_ref sel_dum sel_sens valid cal_err t5 t4 t3 t2 t1 t0 vdd cpar
.endc
.end
