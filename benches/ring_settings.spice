* Transient settings of every run that gives N or feeds the model (convert, its short
* runs, trim_step), from the settings study in the design failures
.option method=trap reltol=1e-4 trtol=7 xtrtol=7
.csparam max_step=10p
