.subckt control clk regck regckb ce we addr0 ready preb wlen sae renb ysel0 ysel1 wen vdd vddp vss

* clear release, we first and ce 0.65 ns later at ss_cold, so an edge that sees ce released also sees we
xrbn readyb ready vss vss sg13_lv_nmos w=0.3u l=0.13u
xrbp readyb ready vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xr1n r1 readyb vss vss sg13_lv_nmos w=0.15u l=0.5u       $ long channel, 0.15 ns a stage at ss_cold
xr1p r1 readyb vddp vddp sg13_lv_pmos w=0.3u l=0.5u
xr2n r2 r1 vss vss sg13_lv_nmos w=0.15u l=0.5u
xr2p r2 r1 vddp vddp sg13_lv_pmos w=0.3u l=0.5u
xr3n r3 r2 vss vss sg13_lv_nmos w=0.15u l=0.5u
xr3p r3 r2 vddp vddp sg13_lv_pmos w=0.3u l=0.5u
xccp1 clrce ready vddp vddp sg13_lv_pmos w=0.6u l=0.13u  $ nand, clear sets at once when ready falls
xccp2 clrce r3 vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xccn1 clrce ready ccx vss sg13_lv_nmos w=0.6u l=0.13u
xccn2 ccx r3 vss vss sg13_lv_nmos w=0.6u l=0.13u

* registers
xce ce regck regckb clrce ceq vddp vss dff_clear
xwe we regck regckb readyb weq vddp vss dff_clear
xa0 addr0 regck regckb a0q vddp vss dff

* clock phases
xckn ckb clk vss vss sg13_lv_nmos w=0.6u l=0.13u         $ drives the word-line nand and the reset latch
xckp ckb clk vddp vddp sg13_lv_pmos w=1.2u l=0.13u
xcin clki ckb vss vss sg13_lv_nmos w=0.3u l=0.13u
xcip clki ckb vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xpbn preb clk vss vss sg13_lv_nmos w=0.6u l=0.13u        $ own receiver, so precharge is off two gates before the word line rises
xpbp preb clk vddp vddp sg13_lv_pmos w=1.2u l=0.13u

* word-line enable, set by the falling edge and ended by the reset latch, or in a read by the replica
xwnp1 wlenb ckb vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xwnp2 wlenb ceq vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xwnp3 wlenb doneb vddp vddp sg13_lv_pmos w=0.65u l=0.13u    $ ends a write, trimmed so a write word line keeps its former end, FO11.6 into 18.0 fF is beyond the inverter table
xwnp4 wlenb rwlb vddp vddp sg13_lv_pmos w=4u l=0.13u        $ ends a read, FO1.9 into 18.0 fF of driver gates, tplh 59 ps at ss_cold by the inverter table
xwnn1 wlenb ckb wn1 vss sg13_lv_nmos w=3u l=0.13u           $ clock last in the stack, next to the output
xwnn2 wn1 ceq wn2 vss sg13_lv_nmos w=3u l=0.13u             $ four in series with the lower three settled, FO5.0 into 18.0 fF, tphl 155 ps at ss_cold by the inverter table, 3 um where the FO4 rule gives 4 um
xwnn3 wn2 doneb wn3 vss sg13_lv_nmos w=3u l=0.13u
xwnn4 wn3 rwlb vss vss sg13_lv_nmos w=3u l=0.13u
xwlp wlen wlenb vddp vddp sg13_lv_pmos w=6u l=0.13u         $ 16 nand gates, write enable and 5 fF of wire, FO4 into 57.9 fF, tplh 115 ps at ss_cold by the inverter table
xwln wlen wlenb vss vss sg13_lv_nmos w=5u l=0.13u           $ fall closes a read's word line, FO2.4 into 57.9 fF, tphl 80 ps at ss_cold by the inverter table

* replica enable, a copy of the word-line enable that a read's off does not cut, so the replica
* stays on until the reset and the closed word line cannot open again
xrep1 rwlenb ckb vddp vddp sg13_lv_pmos w=0.15u l=0.13u     $ release at the reset is not timed
xrep2 rwlenb ceq vddp vddp sg13_lv_pmos w=0.15u l=0.13u
xrep3 rwlenb doneb vddp vddp sg13_lv_pmos w=0.15u l=0.13u
xren1 rwlenb ckb rn1 vss sg13_lv_nmos w=0.45u l=0.13u       $ four in series like the word-line nand, FO4.5 into 2.4 fF, tphl 143 ps at ss_cold by the inverter table, 0.45 um where the FO4 rule gives 0.5 um
xren2 rn1 ceq rn2 vss sg13_lv_nmos w=0.45u l=0.13u
xren3 rn2 doneb rn3 vss sg13_lv_nmos w=0.45u l=0.13u
xren4 rn3 vddp vss vss sg13_lv_nmos w=0.45u l=0.13u         $ stands for the off input
xrlp rwlen rwlenb vddp vddp sg13_lv_pmos w=0.9u l=0.13u     $ 3.8 fF of replica gates, trimmed to rise 15 ps before wlen at ss_cold, FO1.8, tplh 60 ps by the inverter table
xrln rwlen rwlenb vss vss sg13_lv_nmos w=0.6u l=0.13u

* read replica word line, with the driver and load of a row
* a read's word line closes four gates after rwlb falls, so rwlb sets how far the bitlines swing
xrdn rd weq vss vss sg13_lv_nmos w=0.3u l=0.13u
xrdp rd weq vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xrwa rwlb rwlen rw1 vss sg13_lv_nmos w=1.0u l=0.13u         $ three in series as in a row, trimmed from the row's 0.9 um so the read word line stays open about 0.28 ns at ss_cold and the read energy stays within its limit
xrwb rw1 rd rw2 vss sg13_lv_nmos w=1.0u l=0.13u             $ fires in reads only
xrwc rw2 vddp vss vss sg13_lv_nmos w=1.0u l=0.13u
xrwd rwlb rwlen vddp vddp sg13_lv_pmos w=0.6u l=0.13u       $ release at the reset is not timed
xrwe rwlb rd vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xrwp rwl rwlb vddp vddp sg13_lv_pmos w=2u l=0.13u           $ same driver as a row, FO6.9 into 32.8 fF with the sense and reset gates, tplh 195 ps at ss_cold by the inverter table
xrwn rwl rwlb vss vss sg13_lv_nmos w=2u l=0.13u
xrwg vss rwl vss vss sg13_lv_nmos w=6.4u l=0.13u            $ gate load of 32 access devices
cwrwl rwl vss 16.1f                                          $ a row's wire in the extracted array

* sense enable, reads only because the replica fires only in reads
* sense enable rises 30 to 60 ps after the word line has closed. the split is then held on the
* bitlines, and the mux and isolation devices have carried most of it to the amplifier nodes.
xsep1 saeb rwl vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xsep2 saeb doneb vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xsen1 saeb rwl se1 vss sg13_lv_nmos w=1.5u l=0.13u            $ FO3.3 into 11.9 fF, tphl 141 ps at ss_cold from the nand2 of the gate table, widened from 1 um so sense enable rises about 55 ps after the read word line closes
xsen2 se1 doneb vss vss sg13_lv_nmos w=1.5u l=0.13u
xsap sae saeb vddp vddp sg13_lv_pmos w=5u l=0.13u           $ eight latch tails, four slice drive gates and 5 fF of wire, FO3.6 into 42.5 fF, tplh 103 ps at ss_cold by the inverter table, 5 um where the FO4 rule gives 4.5 um
xsan sae saeb vss vss sg13_lv_nmos w=2.5u l=0.13u           $ half of xsap, FO3.6, tphl 111 ps at ss_cold by the inverter table

* read window of the isolation devices, open (low) from the high phase that registers a read until
* sense enable. doneb falls before saeb can rise again, so the window stays shut until the reset clears
xrsp1 renb ceq vddp vddp sg13_lv_pmos w=0.3u l=0.13u
xrsp2 renb rd vddp vddp sg13_lv_pmos w=0.3u l=0.13u
xrsp3 renb doneb vddp vddp sg13_lv_pmos w=0.3u l=0.13u
xrsp4 renb saeb vddp vddp sg13_lv_pmos w=1.2u l=0.13u       $ shuts the isolation as sense enable rises, 5 fF of wire and slice drive gates
xrsn1 renb saeb rs1 vss sg13_lv_nmos w=0.45u l=0.13u        $ opens in the high phase, not timed
xrsn2 rs1 doneb rs2 vss sg13_lv_nmos w=0.45u l=0.13u
xrsn3 rs2 rd rs3 vss sg13_lv_nmos w=0.45u l=0.13u
xrsn4 rs3 ceq vss vss sg13_lv_nmos w=0.45u l=0.13u

* reset delay, started by the read replica or the write window
* done 0.52 ns after sense enable at ss_cold. sense enable stays high 0.89 ns, and the output latch is
* written 0.7 ns before it closes even from a 150 mV split.
xs1p1 s1x rwl vddp vddp sg13_lv_pmos w=1.2u l=0.13u         $ the nor2 of the gate table, FO0.6 into 1.4 fF, tphl 70 ps at ss_cold at most (its FO1 figure)
xs1p2 s1 wen s1x vddp sg13_lv_pmos w=1.2u l=0.13u
xs1n1 s1 rwl vss vss sg13_lv_nmos w=0.3u l=0.13u
xs1n2 s1 wen vss vss sg13_lv_nmos w=0.3u l=0.13u
xs2n go s1 vss vss sg13_lv_nmos w=0.3u l=0.13u              $ unit inverter, FO1.2 into the delay chain, tplh 45 ps at ss_cold by the inverter table
xs2p go s1 vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xd1n d1 go vss vss sg13_lv_nmos w=0.15u l=0.35u             $ long channel, 472 ps for the four at ss_cold, read as l=0.13 table inverters of equal current
xd1p d1 go vddp vddp sg13_lv_pmos w=0.3u l=0.35u
xd2n d2 d1 vss vss sg13_lv_nmos w=0.15u l=0.35u
xd2p d2 d1 vddp vddp sg13_lv_pmos w=0.3u l=0.35u
xd3n d3 d2 vss vss sg13_lv_nmos w=0.15u l=0.35u
xd3p d3 d2 vddp vddp sg13_lv_pmos w=0.3u l=0.35u
xd4n dset d3 vss vss sg13_lv_nmos w=0.15u l=0.35u
xd4p dset d3 vddp vddp sg13_lv_pmos w=0.3u l=0.35u

* reset latch, set by the delay and cleared in the high phase
xlap1 lx dset vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xlap2 doneb done lx vddp sg13_lv_pmos w=0.6u l=0.13u
xlan1 doneb dset vss vss sg13_lv_nmos w=0.6u l=0.13u        $ FO4.7 into 13.6 fF, tphl 149 ps at ss_cold by the inverter table, 0.6 um where the FO4 rule gives 0.7 um
xlan2 doneb done vss vss sg13_lv_nmos w=0.3u l=0.13u
xlbp1 ly clki vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xlbp2 done doneb ly vddp sg13_lv_pmos w=0.6u l=0.13u
xlbn1 done clki vss vss sg13_lv_nmos w=0.3u l=0.13u
xlbn2 done doneb vss vss sg13_lv_nmos w=0.3u l=0.13u

* write enable, the word-line window of a write
xwep1 wenb wlen vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xwep2 wenb weq vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xwen1 wenb wlen we1 vss sg13_lv_nmos w=1.2u l=0.13u
xwen2 we1 weq vss vss sg13_lv_nmos w=1.2u l=0.13u
xwdp wen wenb vddp vddp sg13_lv_pmos w=3u l=0.13u         $ sixteen write-driver gates, about 30 fF
xwdn wen wenb vss vss sg13_lv_nmos w=1.5u l=0.13u

* column select
xy0n ysel0 a0q vss vss sg13_lv_nmos w=0.4u l=0.13u
xy0p ysel0 a0q vddp vddp sg13_lv_pmos w=0.8u l=0.13u
xy1n ysel1 ysel0 vss vss sg13_lv_nmos w=0.4u l=0.13u
xy1p ysel1 ysel0 vddp vddp sg13_lv_pmos w=0.8u l=0.13u

* wire loads
cwckb ckb vss 2f
cwdoneb doneb vss 2f
.ends control
