* tdc: window, ring front end and counter

.subckt tdc ref div trim restart cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 ph0 ph1 ph2 ph3 ph4 ph5 ph6 lead vdd vss
xwindow ref div trim restart run sample sampleb clr clrb load loadb leadb vdd vss tdc_window
xfrontend run clr clrb sample sampleb phase0b phase1b phase2b phase3b phase4b phase5b phase6b sample6b vdd vss tdc_frontend
xcounter phase0b phase1b phase2b phase3b phase4b phase5b phase6b sample6b leadb load loadb clrb
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 ph0 ph1 ph2 ph3 ph4 ph5 ph6 lead vdd vss tdc_counter

* wire estimates
cw_run run vss 2f
cw_leadb leadb vss 2f
cw_clr clr vss 2f
.ends tdc
