* dco_fine: switched mos-capacitor loads on the enable gate output

.subckt dco_fine node ft0 ft1 ft2 ft3 ft4 ft5 ft6 fb0 fb1 fb2 fb3 fb4 vdd vss

* thermometer units, 32 lsb each
Xsft0 node ft0 cft0 vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ unit switch, low threshold to pass more of the swing at ss
Xcft0 vdd cft0 vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.25 ad=2.92 as=2.92 pd=20.7 ps=20.7 $ unit load
Xsft1 node ft1 cft1 vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ unit switch, low threshold to pass more of the swing at ss
Xcft1 vdd cft1 vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.25 ad=2.92 as=2.92 pd=20.7 ps=20.7 $ unit load
Xsft2 node ft2 cft2 vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ unit switch, low threshold to pass more of the swing at ss
Xcft2 vdd cft2 vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.25 ad=2.92 as=2.92 pd=20.7 ps=20.7 $ unit load
Xsft3 node ft3 cft3 vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ unit switch, low threshold to pass more of the swing at ss
Xcft3 vdd cft3 vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.25 ad=2.92 as=2.92 pd=20.7 ps=20.7 $ unit load
Xsft4 node ft4 cft4 vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ unit switch, low threshold to pass more of the swing at ss
Xcft4 vdd cft4 vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.25 ad=2.92 as=2.92 pd=20.7 ps=20.7 $ unit load
Xsft5 node ft5 cft5 vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ unit switch, low threshold to pass more of the swing at ss
Xcft5 vdd cft5 vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.25 ad=2.92 as=2.92 pd=20.7 ps=20.7 $ unit load
Xsft6 node ft6 cft6 vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3 $ unit switch, low threshold to pass more of the swing at ss
Xcft6 vdd cft6 vdd vdd sky130_fd_pr__pfet_01v8 w=10.08 l=0.25 ad=2.92 as=2.92 pd=20.7 ps=20.7 $ unit load

* binary bits: a scaled copy of the unit down to fb2, bare minimum switches below
Xsfb4 node fb4 cfb4 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ 1/2 of the unit switch
Xcfb4 vdd cfb4 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.25 ad=1.46 as=1.46 pd=10.7 ps=10.7 $ 1/2 of the unit load
Xsfb3 node fb3 cfb3 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 1/4 of the unit switch
Xcfb3 vdd cfb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ 1/4 of the unit load
Xsfb2 node fb2 cfb2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 1/8 of the unit switch
Xcfb2 vdd cfb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ 1/8 of the unit load
Xsfb1 node fb1 cfb1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two minimum switches, its own channel and junction are the load
Xsfb0 node fb0 cfb0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch, sets the lsb

.ends dco_fine
