* dco_fine: switched mos-capacitor loads on the enable gate output

.subckt dco_fine node ft0 ft1 ft2 ft3 ft4 ft5 ft6 fb0 fb1 fb2 fb3 fb4 vdd vss

* thermometer units, 32 lsb each
Xsft0 node ft0 cft0 vss sky130_fd_pr__nfet_01v8_lvt w=3.63 l=0.15 ad=1.053 as=1.053 pd=7.84 ps=7.84 $ unit switch, low threshold to pass more of the swing at ss
Xcft0 vdd cft0 vdd vdd sky130_fd_pr__pfet_01v8 w=10.89 l=0.25 ad=3.158 as=3.158 pd=22.36 ps=22.36 $ unit load, 8% above 32 bare-switch lsb so every carry steps up
Xsft1 node ft1 cft1 vss sky130_fd_pr__nfet_01v8_lvt w=3.63 l=0.15 ad=1.053 as=1.053 pd=7.84 ps=7.84 $ unit switch, low threshold to pass more of the swing at ss
Xcft1 vdd cft1 vdd vdd sky130_fd_pr__pfet_01v8 w=10.89 l=0.25 ad=3.158 as=3.158 pd=22.36 ps=22.36 $ unit load, 8% above 32 bare-switch lsb so every carry steps up
Xsft2 node ft2 cft2 vss sky130_fd_pr__nfet_01v8_lvt w=3.63 l=0.15 ad=1.053 as=1.053 pd=7.84 ps=7.84 $ unit switch, low threshold to pass more of the swing at ss
Xcft2 vdd cft2 vdd vdd sky130_fd_pr__pfet_01v8 w=10.89 l=0.25 ad=3.158 as=3.158 pd=22.36 ps=22.36 $ unit load, 8% above 32 bare-switch lsb so every carry steps up
Xsft3 node ft3 cft3 vss sky130_fd_pr__nfet_01v8_lvt w=3.63 l=0.15 ad=1.053 as=1.053 pd=7.84 ps=7.84 $ unit switch, low threshold to pass more of the swing at ss
Xcft3 vdd cft3 vdd vdd sky130_fd_pr__pfet_01v8 w=10.89 l=0.25 ad=3.158 as=3.158 pd=22.36 ps=22.36 $ unit load, 8% above 32 bare-switch lsb so every carry steps up
Xsft4 node ft4 cft4 vss sky130_fd_pr__nfet_01v8_lvt w=3.63 l=0.15 ad=1.053 as=1.053 pd=7.84 ps=7.84 $ unit switch, low threshold to pass more of the swing at ss
Xcft4 vdd cft4 vdd vdd sky130_fd_pr__pfet_01v8 w=10.89 l=0.25 ad=3.158 as=3.158 pd=22.36 ps=22.36 $ unit load, 8% above 32 bare-switch lsb so every carry steps up
Xsft5 node ft5 cft5 vss sky130_fd_pr__nfet_01v8_lvt w=3.63 l=0.15 ad=1.053 as=1.053 pd=7.84 ps=7.84 $ unit switch, low threshold to pass more of the swing at ss
Xcft5 vdd cft5 vdd vdd sky130_fd_pr__pfet_01v8 w=10.89 l=0.25 ad=3.158 as=3.158 pd=22.36 ps=22.36 $ unit load, 8% above 32 bare-switch lsb so every carry steps up
Xsft6 node ft6 cft6 vss sky130_fd_pr__nfet_01v8_lvt w=3.63 l=0.15 ad=1.053 as=1.053 pd=7.84 ps=7.84 $ unit switch, low threshold to pass more of the swing at ss
Xcft6 vdd cft6 vdd vdd sky130_fd_pr__pfet_01v8 w=10.89 l=0.25 ad=3.158 as=3.158 pd=22.36 ps=22.36 $ unit load, 8% above 32 bare-switch lsb so every carry steps up

* binary bits: a scaled copy of the unit down to fb2, bare minimum switches below
Xsfb4 node fb4 cfb4 vss sky130_fd_pr__nfet_01v8_lvt w=1.81 l=0.15 ad=0.525 as=0.525 pd=4.2 ps=4.2 $ 1/2 of the unit switch
Xcfb4 vdd cfb4 vdd vdd sky130_fd_pr__pfet_01v8 w=5.44 l=0.25 ad=1.578 as=1.578 pd=11.46 ps=11.46 $ 1/2 of the unit load
Xsfb3 node fb3 cfb3 vss sky130_fd_pr__nfet_01v8_lvt w=0.91 l=0.15 ad=0.264 as=0.264 pd=2.4 ps=2.4 $ 1/4 of the unit switch
Xcfb3 vdd cfb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.72 l=0.25 ad=0.789 as=0.789 pd=6.02 ps=6.02 $ 1/4 of the unit load
Xsfb2 node fb2 cfb2 vss sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.15 ad=0.131 as=0.131 pd=1.48 ps=1.48 $ 1/8 of the unit switch
Xcfb2 vdd cfb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.36 l=0.25 ad=0.394 as=0.394 pd=3.3 ps=3.3 $ 1/8 of the unit load
Xsfb1 node fb1 cfb1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two minimum switches, its own channel and junction are the load
Xsfb0 node fb0 cfb0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch, sets the lsb

.ends dco_fine
