.subckt control clk regck regckb ce we addr0 ready preb wlen sae ysel0 ysel1 wen vdd vddp vss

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

* word-line enable, set by the falling edge and ended by the reset latch
xwnp1 wlenb ckb vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xwnp2 wlenb ceq vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xwnp3 wlenb doneb vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xwnn1 wlenb ckb wn1 vss sg13_lv_nmos w=1.5u l=0.13u      $ clock last in the stack, next to the output
xwnn2 wn1 ceq wn2 vss sg13_lv_nmos w=1.5u l=0.13u
xwnn3 wn2 doneb vss vss sg13_lv_nmos w=1.5u l=0.13u
xwlp wlen wlenb vddp vddp sg13_lv_pmos w=6u l=0.13u       $ 16 nand gates, the replica and 5 fF of wire, about 40 fF
xwln wlen wlenb vss vss sg13_lv_nmos w=3u l=0.13u

* replica word line, same driver and load as a row
xrwa rwlb wlen rw1 vss sg13_lv_nmos w=0.9u l=0.13u
xrwb rw1 vddp rw2 vss sg13_lv_nmos w=0.9u l=0.13u
xrwc rw2 vddp vss vss sg13_lv_nmos w=0.9u l=0.13u
xrwd rwlb wlen vddp vddp sg13_lv_pmos w=0.4u l=0.13u
xrwp rwl rwlb vddp vddp sg13_lv_pmos w=2u l=0.13u
xrwn rwl rwlb vss vss sg13_lv_nmos w=1u l=0.13u
xrwg vss rwl vss vss sg13_lv_nmos w=6.4u l=0.13u         $ gate load of 32 access devices
cwrwl rwl vss 4.5f                                        $ word-line wire

* sense delay: sense enable 0.4 ns after the word line at ss_cold, most of it in the enable gates
xs1n s1 rwl vss vss sg13_lv_nmos w=0.3u l=0.13u
xs1p s1 rwl vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xs2n go s1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xs2p go s1 vddp vddp sg13_lv_pmos w=0.6u l=0.13u

* sense enable, reads only
xrdn rd weq vss vss sg13_lv_nmos w=0.3u l=0.13u
xrdp rd weq vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xsep1 saeb go vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xsep2 saeb rd vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xsep3 saeb doneb vddp vddp sg13_lv_pmos w=0.6u l=0.13u
xsen1 saeb go se1 vss sg13_lv_nmos w=1.2u l=0.13u
xsen2 se1 rd se2 vss sg13_lv_nmos w=1.2u l=0.13u
xsen3 se2 doneb vss vss sg13_lv_nmos w=1.2u l=0.13u
xsap sae saeb vddp vddp sg13_lv_pmos w=5u l=0.13u        $ eight latch tails and gates, about 40 fF
xsan sae saeb vss vss sg13_lv_nmos w=2.5u l=0.13u

* reset delay: done 0.35 ns after sense enable at ss_cold, which leaves sense enable high for 0.75 ns, time for the latch to resolve and the output latch to take it
xd1n d1 go vss vss sg13_lv_nmos w=0.15u l=0.35u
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
xlan1 doneb dset vss vss sg13_lv_nmos w=0.6u l=0.13u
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
