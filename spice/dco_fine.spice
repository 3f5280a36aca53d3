* dco_fine: switched mos-capacitor loads on the bank driver output

.subckt dco_fine node ft0 ft1 ft2 ft3 ft4 ft5 ft6 fb0 fb1 fb2 fb3 fb4 vdd vss

* thermometer units, 32 lsb each
Xsft0 node ft0 cft0 vss sky130_fd_pr__nfet_01v8_lvt w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ unit switch, low threshold to pass more of the swing at ss
Xcft0 vdd cft0 vdd vdd sky130_fd_pr__pfet_01v8 w=9.3 l=0.25 ad=2.7 as=2.7 pd=19.2 ps=19.2 $ unit load
Xsft1 node ft1 cft1 vss sky130_fd_pr__nfet_01v8_lvt w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ unit switch, low threshold to pass more of the swing at ss
Xcft1 vdd cft1 vdd vdd sky130_fd_pr__pfet_01v8 w=9.3 l=0.25 ad=2.7 as=2.7 pd=19.2 ps=19.2 $ unit load
Xsft2 node ft2 cft2 vss sky130_fd_pr__nfet_01v8_lvt w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ unit switch, low threshold to pass more of the swing at ss
Xcft2 vdd cft2 vdd vdd sky130_fd_pr__pfet_01v8 w=9.3 l=0.25 ad=2.7 as=2.7 pd=19.2 ps=19.2 $ unit load
Xsft3 node ft3 cft3 vss sky130_fd_pr__nfet_01v8_lvt w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ unit switch, low threshold to pass more of the swing at ss
Xcft3 vdd cft3 vdd vdd sky130_fd_pr__pfet_01v8 w=9.3 l=0.25 ad=2.7 as=2.7 pd=19.2 ps=19.2 $ unit load
Xsft4 node ft4 cft4 vss sky130_fd_pr__nfet_01v8_lvt w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ unit switch, low threshold to pass more of the swing at ss
Xcft4 vdd cft4 vdd vdd sky130_fd_pr__pfet_01v8 w=9.3 l=0.25 ad=2.7 as=2.7 pd=19.2 ps=19.2 $ unit load
Xsft5 node ft5 cft5 vss sky130_fd_pr__nfet_01v8_lvt w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ unit switch, low threshold to pass more of the swing at ss
Xcft5 vdd cft5 vdd vdd sky130_fd_pr__pfet_01v8 w=9.3 l=0.25 ad=2.7 as=2.7 pd=19.2 ps=19.2 $ unit load
Xsft6 node ft6 cft6 vss sky130_fd_pr__nfet_01v8_lvt w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ unit switch, low threshold to pass more of the swing at ss
Xcft6 vdd cft6 vdd vdd sky130_fd_pr__pfet_01v8 w=9.3 l=0.25 ad=2.7 as=2.7 pd=19.2 ps=19.2 $ unit load

* binary bits, copies of the unit at about its 1/2, 1/4 and 1/8, bare switches below
Xsfb4 node fb4 cfb4 vss sky130_fd_pr__nfet_01v8_lvt w=1.64 l=0.15 ad=0.476 as=0.476 pd=3.86 ps=3.86 $ 0.53 of the unit switch, never below 0.42
Xcfb4 vdd cfb4 vdd vdd sky130_fd_pr__pfet_01v8 w=4.35 l=0.25 ad=1.26 as=1.26 pd=9.28 ps=9.28 $ 0.47 of the unit load, every carry stays positive at ss and ff
Xsfb3 node fb3 cfb3 vss sky130_fd_pr__nfet_01v8_lvt w=0.82 l=0.15 ad=0.238 as=0.238 pd=2.22 ps=2.22 $ 0.26 of the unit switch, never below 0.42
Xcfb3 vdd cfb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.138 l=0.25 ad=0.62 as=0.62 pd=4.86 ps=4.86 $ 0.23 of the unit load, every carry stays positive at ss and ff
Xsfb2 node fb2 cfb2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.14 of the unit switch, never below 0.42
Xcfb2 vdd cfb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.167 l=0.25 ad=0.338 as=0.338 pd=2.91 ps=2.91 $ 0.13 of the unit load, every carry stays positive at ss and ff
Xsfb1 node fb1 cfb1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=1.14 $ twice the lsb switch, its own channel and junction are the load
Xsfb0 node fb0 cfb0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.72 $ minimum switch, its own channel and junction are the load

.ends dco_fine
