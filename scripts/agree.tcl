# agree.tcl: the agree bench (a signoff command bench): the model against ivr_core on the period at
# 47 pF, code 29, at the run's corner. scripts/model.tcl in its agree mode: the model's block runs and
# one fixed-code transistor run side by side, then the model at the same code. Prints dt_pct.
set ::env(SIGNOFF_MODE) agree
source [file join [pwd] scripts model.tcl]
