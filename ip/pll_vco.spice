.subckt pll_vco vctrl band0 band1 band2 band3 n0 n1 n2 n3 n4 n5 n6 n7 vdda vssa

* ring inverters
* each node n(k) is driven from n(k+3), so the eight nodes step by 45 degrees
xmp0 n0 n3 vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ min length, speed at ss with the drawn node load
xmn0 n0 n3 vsn vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ starved side, min length for speed
xmp1 n1 n4 vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ min length, speed at ss with the drawn node load
xmn1 n1 n4 vsn vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ starved side, min length for speed
xmp2 n2 n5 vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ min length, speed at ss with the drawn node load
xmn2 n2 n5 vsn vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ starved side, min length for speed
xmp3 n3 n6 vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ min length, speed at ss with the drawn node load
xmn3 n3 n6 vsn vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ starved side, min length for speed
xmp4 n4 n7 vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ min length, speed at ss with the drawn node load
xmn4 n4 n7 vsn vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ starved side, min length for speed
xmp5 n5 n0 vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ min length, speed at ss with the drawn node load
xmn5 n5 n0 vsn vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ starved side, min length for speed
xmp6 n6 n1 vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ min length, speed at ss with the drawn node load
xmn6 n6 n1 vsn vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ starved side, min length for speed
xmp7 n7 n2 vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ min length, speed at ss with the drawn node load
xmn7 n7 n2 vsn vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ starved side, min length for speed

* cross-coupled pairs
* the latch nfet outdrives the ring pfet, so the 11/00 common-mode state cannot hold
xlp0 n0 n4 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ half the ring pfet
xln0 n0 n4 vsn vssa sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ breaks the common-mode latch
xlp1 n1 n5 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ half the ring pfet
xln1 n1 n5 vsn vssa sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ breaks the common-mode latch
xlp2 n2 n6 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ half the ring pfet
xln2 n2 n6 vsn vssa sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ breaks the common-mode latch
xlp3 n3 n7 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ half the ring pfet
xln3 n3 n7 vsn vssa sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ breaks the common-mode latch
xlp4 n4 n0 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ half the ring pfet
xln4 n4 n0 vsn vssa sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ breaks the common-mode latch
xlp5 n5 n1 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ half the ring pfet
xln5 n5 n1 vsn vssa sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ breaks the common-mode latch
xlp6 n6 n2 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ half the ring pfet
xln6 n6 n2 vsn vssa sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ breaks the common-mode latch
xlp7 n7 n3 vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ half the ring pfet
xln7 n7 n3 vsn vssa sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58  $ breaks the common-mode latch

* starving
xmctl vsn vctrl vssa vssa sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.6 ps=128.6  $ lvt keeps gain at vc_lo, sets kvco; drawn as eight units of 8
xmfix vsn vdda vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ floor current, keeps the ring alive at vc_lo

* band decode
* a high band bit removes its capacitors
xbp0 bandb0 band0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static gate drive
xbn0 bandb0 band0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static gate drive
xbp1 bandb1 band1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static gate drive
xbn1 bandb1 band1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static gate drive
xbp2 bandb2 band2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static gate drive
xbn2 bandb2 band2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static gate drive
xbp3 bandb3 band3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static gate drive
xbn3 bandb3 band3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static gate drive

* bank bit 0
* An off switch would leave its bottom plate floating, and the plate would pump its own level
* below ground over microseconds. The hold nfet across each capacitor conducts only while the
* switch is off and keeps the plate at its node's mean, so both junctions stay reverse-biased.
* Placed across the capacitor and not to a rail, it cannot make an off capacitor look on.
xcb0n0 n0 sb0n0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.13  $ lsb, sets the top band step
xms0n0 sb0n0 bandb0 vssa vssa sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ ron well below the cap reactance
xmh0n0 n0 band0 sb0n0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean
xcb0n1 n1 sb0n1 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.13  $ lsb, sets the top band step
xms0n1 sb0n1 bandb0 vssa vssa sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ ron well below the cap reactance
xmh0n1 n1 band0 sb0n1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean
xcb0n2 n2 sb0n2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.13  $ lsb, sets the top band step
xms0n2 sb0n2 bandb0 vssa vssa sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ ron well below the cap reactance
xmh0n2 n2 band0 sb0n2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean
xcb0n3 n3 sb0n3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.13  $ lsb, sets the top band step
xms0n3 sb0n3 bandb0 vssa vssa sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ ron well below the cap reactance
xmh0n3 n3 band0 sb0n3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean
xcb0n4 n4 sb0n4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.13  $ lsb, sets the top band step
xms0n4 sb0n4 bandb0 vssa vssa sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ ron well below the cap reactance
xmh0n4 n4 band0 sb0n4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean
xcb0n5 n5 sb0n5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.13  $ lsb, sets the top band step
xms0n5 sb0n5 bandb0 vssa vssa sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ ron well below the cap reactance
xmh0n5 n5 band0 sb0n5 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean
xcb0n6 n6 sb0n6 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.13  $ lsb, sets the top band step
xms0n6 sb0n6 bandb0 vssa vssa sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ ron well below the cap reactance
xmh0n6 n6 band0 sb0n6 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean
xcb0n7 n7 sb0n7 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.13  $ lsb, sets the top band step
xms0n7 sb0n7 bandb0 vssa vssa sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78  $ ron well below the cap reactance
xmh0n7 n7 band0 sb0n7 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean

* bank bit 1
xcb1n0 n0 sb1n0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=6.26  $ 2x lsb
xms1n0 sb1n0 bandb1 vssa vssa sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98  $ ron well below the cap reactance
xmh1n0 n0 band1 sb1n0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean
xcb1n1 n1 sb1n1 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=6.26  $ 2x lsb
xms1n1 sb1n1 bandb1 vssa vssa sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98  $ ron well below the cap reactance
xmh1n1 n1 band1 sb1n1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean
xcb1n2 n2 sb1n2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=6.26  $ 2x lsb
xms1n2 sb1n2 bandb1 vssa vssa sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98  $ ron well below the cap reactance
xmh1n2 n2 band1 sb1n2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean
xcb1n3 n3 sb1n3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=6.26  $ 2x lsb
xms1n3 sb1n3 bandb1 vssa vssa sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98  $ ron well below the cap reactance
xmh1n3 n3 band1 sb1n3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean
xcb1n4 n4 sb1n4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=6.26  $ 2x lsb
xms1n4 sb1n4 bandb1 vssa vssa sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98  $ ron well below the cap reactance
xmh1n4 n4 band1 sb1n4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean
xcb1n5 n5 sb1n5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=6.26  $ 2x lsb
xms1n5 sb1n5 bandb1 vssa vssa sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98  $ ron well below the cap reactance
xmh1n5 n5 band1 sb1n5 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean
xcb1n6 n6 sb1n6 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=6.26  $ 2x lsb
xms1n6 sb1n6 bandb1 vssa vssa sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98  $ ron well below the cap reactance
xmh1n6 n6 band1 sb1n6 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean
xcb1n7 n7 sb1n7 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=6.26  $ 2x lsb
xms1n7 sb1n7 bandb1 vssa vssa sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98  $ ron well below the cap reactance
xmh1n7 n7 band1 sb1n7 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean

* bank bit 2
xcb2n0 n0 sb2n0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=12.52  $ 4x lsb
xms2n0 sb2n0 bandb2 vssa vssa sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38  $ ron well below the cap reactance
xmh2n0 n0 band2 sb2n0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean
xcb2n1 n1 sb2n1 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=12.52  $ 4x lsb
xms2n1 sb2n1 bandb2 vssa vssa sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38  $ ron well below the cap reactance
xmh2n1 n1 band2 sb2n1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean
xcb2n2 n2 sb2n2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=12.52  $ 4x lsb
xms2n2 sb2n2 bandb2 vssa vssa sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38  $ ron well below the cap reactance
xmh2n2 n2 band2 sb2n2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean
xcb2n3 n3 sb2n3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=12.52  $ 4x lsb
xms2n3 sb2n3 bandb2 vssa vssa sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38  $ ron well below the cap reactance
xmh2n3 n3 band2 sb2n3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean
xcb2n4 n4 sb2n4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=12.52  $ 4x lsb
xms2n4 sb2n4 bandb2 vssa vssa sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38  $ ron well below the cap reactance
xmh2n4 n4 band2 sb2n4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean
xcb2n5 n5 sb2n5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=12.52  $ 4x lsb
xms2n5 sb2n5 bandb2 vssa vssa sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38  $ ron well below the cap reactance
xmh2n5 n5 band2 sb2n5 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean
xcb2n6 n6 sb2n6 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=12.52  $ 4x lsb
xms2n6 sb2n6 bandb2 vssa vssa sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38  $ ron well below the cap reactance
xmh2n6 n6 band2 sb2n6 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean
xcb2n7 n7 sb2n7 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=12.52  $ 4x lsb
xms2n7 sb2n7 bandb2 vssa vssa sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38  $ ron well below the cap reactance
xmh2n7 n7 band2 sb2n7 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean

* bank bit 3
xcb3n0 n0 sb3n0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=25.04  $ 8x lsb
xms3n0 sb3n0 bandb3 vssa vssa sky130_fd_pr__nfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18  $ ron well below the cap reactance
xmh3n0 n0 band3 sb3n0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean
xcb3n1 n1 sb3n1 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=25.04  $ 8x lsb
xms3n1 sb3n1 bandb3 vssa vssa sky130_fd_pr__nfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18  $ ron well below the cap reactance
xmh3n1 n1 band3 sb3n1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean
xcb3n2 n2 sb3n2 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=25.04  $ 8x lsb
xms3n2 sb3n2 bandb3 vssa vssa sky130_fd_pr__nfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18  $ ron well below the cap reactance
xmh3n2 n2 band3 sb3n2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean
xcb3n3 n3 sb3n3 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=25.04  $ 8x lsb
xms3n3 sb3n3 bandb3 vssa vssa sky130_fd_pr__nfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18  $ ron well below the cap reactance
xmh3n3 n3 band3 sb3n3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean
xcb3n4 n4 sb3n4 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=25.04  $ 8x lsb
xms3n4 sb3n4 bandb3 vssa vssa sky130_fd_pr__nfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18  $ ron well below the cap reactance
xmh3n4 n4 band3 sb3n4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean
xcb3n5 n5 sb3n5 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=25.04  $ 8x lsb
xms3n5 sb3n5 bandb3 vssa vssa sky130_fd_pr__nfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18  $ ron well below the cap reactance
xmh3n5 n5 band3 sb3n5 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean
xcb3n6 n6 sb3n6 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=25.04  $ 8x lsb
xms3n6 sb3n6 bandb3 vssa vssa sky130_fd_pr__nfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18  $ ron well below the cap reactance
xmh3n6 n6 band3 sb3n6 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean
xcb3n7 n7 sb3n7 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=25.04  $ 8x lsb
xms3n7 sb3n7 bandb3 vssa vssa sky130_fd_pr__nfet_01v8 w=8.8 l=0.15 ad=2.552 as=2.552 pd=18.18 ps=18.18  $ ron well below the cap reactance
xmh3n7 n7 band3 sb3n7 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ties an off plate to its node's mean

.ends pll_vco
