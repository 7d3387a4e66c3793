# modeltable.tcl: the modeltable bench (a signoff command bench): the model's Io table alone, from the
# mirror's block run at the run's corner (scripts/model.tcl in its table mode). Prints dnl_max_step and
# monotonic.
set ::env(SIGNOFF_MODE) table
source [file join [pwd] scripts model.tcl]
