# rtl.tcl: the rtl bench (a signoff command bench; no analog corner bears on it). The logic's
# self-checking bench (model/tb_rtl.sv): ivr_cal around the real-number model of the core, in Icarus,
# through its cases at the four corners' model parameters (tests/cases/model_params_CORNER.txt, written
# by the model bench; make params) and its faults, then the reset test. The reference settles 50 us after
# VDD reaches 90 % (the ref_startup row's limit, the longest it may take).
# Prints (name = value): failures (the cases that failed), cases, reset_x (output bits unknown after
# reset, in Icarus). A compile or run that fails, or a missing figure, makes the bench fail.
set root [pwd]
source [file join $root scripts runs.tcl]
if {![info exists ::env(SIGNOFF_DIR)]} { puts stderr "rtl: SIGNOFF_DIR is not set"; exit 2 }
cd $::env(SIGNOFF_DIR)
set pars {}
foreach c {tt ss ss_hot ff} {
    set p [file join $root tests cases model_params_$c.txt]
    if {![file exists $p]} { puts stderr "rtl: $p is missing (make params)"; exit 1 }
    lappend pars $p
}
if {[catch {exec iverilog -g2012 -o rtl.vvp $root/model/ivr_model.sv $root/model/tb_rtl.sv \
                 $root/rtl/ivr_cal.sv 2>@1} err]} { puts stderr "rtl: iverilog failed: $err"; exit 1 }
set args [list vvp -n rtl.vvp +pc0=[lindex $pars 0] +pc1=[lindex $pars 1] +pc2=[lindex $pars 2] \
              +pc3=[lindex $pars 3] +tref=50e-6]
if {[catch {exec {*}$args > rtl.log 2>@1} err]} { puts stderr "rtl: vvp failed: $err (see rtl.log)"; exit 1 }
set log [runs::slurp rtl.log]
foreach line [split $log \n] { if {[string match "case *" $line] || [string match "reset:*" $line]} { puts $line } }
set fig [runs::name_values $log]
foreach k {failures cases reset_x} {
    if {![dict exists $fig $k] || ![string is integer -strict [dict get $fig $k]]} {
        puts stderr "rtl: rtl.log has no '$k'"; exit 1
    }
    puts "$k = [dict get $fig $k]"
}
