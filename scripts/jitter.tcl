# jitter.tcl: the jitter bench (a signoff command bench): benches/jitter.sp, the period jitter at 100 pF
# estimated from .noise, run with poly resistors that make noise (`set enable_noisy_r`, design review
# R9). ngspice takes that setting only from its start-up file, and with it every run that holds the
# comparators' res_xhigh_po loads reported "out of range for sqrt" in its operating point's first
# Newton step (a load's behavioural body turned negative at hundreds of volts, and its noise term's
# square root failed), which voids a run. So it stays out of signoff/invaric.toml's [spice] init, and
# this bench gives its one ngspice run a start-up file of its own: signoff's, and that line.
# Prints what the deck prints (its log, from which signoff reads the figures and any error) and
# cpu_s_jitter.
source [file join [pwd] scripts runs.tcl]
set vdd [runs::enter jitter]
runs::convert $runs::root/benches/jitter.sp jitter
file mkdir init
set f [open init/.spiceinit w]
puts $f [runs::slurp [file join $::env(SPICE_USERINIT_DIR) .spiceinit]]
puts $f "set enable_noisy_r"
close $f
set ::env(SPICE_USERINIT_DIR) [file join [pwd] init]
runs::launch jitter
runs::wait_all
runs::print_cpu
set log [runs::slurp jitter.log]
puts $log
if {![dict exists [runs::name_values $log] sigma_ns]} { puts stderr "jitter: no sigma_ns (see jitter.log)"; exit 1 }
