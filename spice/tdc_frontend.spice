* tdc_frontend: gated ring and phase samplers

.subckt tdc_frontend run clr clrb sample sampleb phase0b phase1b phase2b phase3b phase4b phase5b phase6b sample6b vdd vss
* ring, stage 0 is the gating nand, rest state 1 0 1 0 1 0 1
xr0n1 stage0 stage6 r0_n vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ stacked, twice the inverter width
xr0n2 r0_n run vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ stacked, twice the inverter width
xr0p1 stage0 stage6 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ matches the inverter pull-up
xr0p2 stage0 run vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ matches the inverter pull-up
xr1n stage1 stage0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ minimum length lvt for the stage delay
xr1p stage1 stage0 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ balances rise and fall
xr2n stage2 stage1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ minimum length lvt for the stage delay
xr2p stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ balances rise and fall
xr3n stage3 stage2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ minimum length lvt for the stage delay
xr3p stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ balances rise and fall
xr4n stage4 stage3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ minimum length lvt for the stage delay
xr4p stage4 stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ balances rise and fall
xr5n stage5 stage4 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ minimum length lvt for the stage delay
xr5p stage5 stage4 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ balances rise and fall
xr6n stage6 stage5 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ minimum length lvt for the stage delay
xr6p stage6 stage5 vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ balances rise and fall

* phase samplers, transparent while sample is high
xs0tn stage0 sample phase0b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the ring
xs0tp stage0 sampleb phase0b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the ring
xs0in sample0b phase0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the ring through the pass gate
xs0ip sample0b phase0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the ring through the pass gate
xs0fp1 s0f_pm sample0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the node, off while it is written
xs0fp2 phase0b sample s0f_pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the node, off while it is written
xs0fn2 phase0b sampleb s0f_nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the node, off while it is written
xs0fn1 s0f_nm sample0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the node, off while it is written
xs1tn stage1 sample sample1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the ring
xs1tp stage1 sampleb sample1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the ring
xs1in phase1b sample1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the ring through the pass gate
xs1ip phase1b sample1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the ring through the pass gate
xs1fp1 s1f_pm phase1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the node, off while it is written
xs1fp2 sample1 sample s1f_pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the node, off while it is written
xs1fn2 sample1 sampleb s1f_nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the node, off while it is written
xs1fn1 s1f_nm phase1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the node, off while it is written
xs2tn stage2 sample phase2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the ring
xs2tp stage2 sampleb phase2b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the ring
xs2in sample2b phase2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the ring through the pass gate
xs2ip sample2b phase2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the ring through the pass gate
xs2fp1 s2f_pm sample2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the node, off while it is written
xs2fp2 phase2b sample s2f_pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the node, off while it is written
xs2fn2 phase2b sampleb s2f_nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the node, off while it is written
xs2fn1 s2f_nm sample2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the node, off while it is written
xs3tn stage3 sample sample3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the ring
xs3tp stage3 sampleb sample3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the ring
xs3in phase3b sample3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the ring through the pass gate
xs3ip phase3b sample3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the ring through the pass gate
xs3fp1 s3f_pm phase3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the node, off while it is written
xs3fp2 sample3 sample s3f_pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the node, off while it is written
xs3fn2 sample3 sampleb s3f_nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the node, off while it is written
xs3fn1 s3f_nm phase3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the node, off while it is written
xs4tn stage4 sample phase4b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the ring
xs4tp stage4 sampleb phase4b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the ring
xs4in sample4b phase4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the ring through the pass gate
xs4ip sample4b phase4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the ring through the pass gate
xs4fp1 s4f_pm sample4b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the node, off while it is written
xs4fp2 phase4b sample s4f_pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the node, off while it is written
xs4fn2 phase4b sampleb s4f_nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the node, off while it is written
xs4fn1 s4f_nm sample4b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the node, off while it is written
xs5tn stage5 sample sample5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the ring
xs5tp stage5 sampleb sample5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the ring
xs5in phase5b sample5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the ring through the pass gate
xs5ip phase5b sample5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, loads the ring through the pass gate
xs5fp1 s5f_pm phase5b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the node, off while it is written
xs5fp2 sample5 sample s5f_pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the node, off while it is written
xs5fn2 sample5 sampleb s5f_nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the node, off while it is written
xs5fn1 s5f_nm phase5b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the node, off while it is written
xs6tn stage6 sample sample6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider, its node carries the counter's clock inverter, so it tracks the ring as fast as the others
xs6tp stage6 sampleb sample6 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wider, its node carries the counter's clock inverter, so it tracks the ring as fast as the others
xs6in sample6b sample6 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the counter clock at the ring rate
xs6ip sample6b sample6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the counter clock at the ring rate
xs6fp1 s6f_pm sample6b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the node, off while it is written
xs6fp2 sample6 sample s6f_pm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the node, off while it is written
xs6fn2 sample6 sampleb s6f_nm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the node, off while it is written
xs6fn1 s6f_nm sample6b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the node, off while it is written
xicyn phase6b sample6b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives the first counter bit at the ring rate
xicyp phase6b sample6b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives the first counter bit at the ring rate

* samplers held at the ring's rest state during the clear, so a window opens on rest values
* and a window too short to open them reads zero
xrs0 phase0b clrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ beats the minimum feedback stack
xrs1 sample1 clr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ beats the minimum feedback stack
xrs2 phase2b clrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ beats the minimum feedback stack
xrs3 sample3 clr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ beats the minimum feedback stack
xrs4 phase4b clrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ beats the minimum feedback stack
xrs5 sample5 clr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ beats the minimum feedback stack
xrs6 sample6 clrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ beats the minimum feedback stack

* wire estimates
cw0 stage0 vss 1f
cw1 stage1 vss 1f
cw2 stage2 vss 1f
cw3 stage3 vss 1f
cw4 stage4 vss 1f
cw5 stage5 vss 1f
cw6 stage6 vss 2f
cw_sample sample vss 3f
cw_sampleb sampleb vss 3f
.ends tdc_frontend
