.subckt sleep_ctrl sleep vddp ready clamp force vdd vss

* sleep input
xsbn sb sleep vss vss sg13_lv_nmos w=0.6u l=0.13u  $ on in sleep, sized to start ready falling at once
xsbp sb sleep vdd vdd sg13_lv_pmos w=0.6u l=0.2u   $ off in sleep, long channel cuts its leakage fourfold

* ready receiver
* schmitt nand on the rail-ready output. sb low cuts the nmos stack and holds readyb high, so
* the floating chain output draws no current in sleep. the rising threshold is about 0.8 V
* (0.71 V at fs_hot), so ready waits for a rail that can drive logic.
xrfp readyb sb vdd vdd sg13_lv_pmos w=1u l=0.13u          $ forces readyb high at sleep entry, on while asleep so free of leakage
xrp1 rx rr vdd vdd sg13_lv_pmos w=0.6u l=0.13u            $ pull-up stack, sets the falling threshold
xrp2 readyb rr rx vdd sg13_lv_pmos w=0.6u l=0.13u         $ pull-up stack, sets the falling threshold
xrp3 rx readyb vss vdd sg13_lv_pmos w=0.3u l=0.2u         $ hysteresis feedback, off in sleep, long channel for leakage
xrn2 readyb rr ry vss sg13_lv_nmos w=0.6u l=0.13u         $ pull-down stack against the feedback, sets the 0.8 V rising threshold
xrn1 ry rr rz vss sg13_lv_nmos w=0.6u l=0.13u             $ pull-down stack against the feedback
xrn0 rz sb vss vss sg13_lv_nmos w=0.6u l=0.13u            $ sleep cut, as wide as the stack
xrn3 vdd readyb ry vss sg13_lv_nmos w=0.2u l=0.13u        $ hysteresis feedback, sets the rising threshold

* ready output
xrdn ready readyb vss vss sg13_lv_nmos w=1u l=0.13u       $ pulls ready low at sleep entry, on while asleep
xrdp ready readyb vdd vdd sg13_lv_pmos w=1.5u l=0.2u      $ ready rise into about 20 fF, off in sleep, long channel for leakage

* clamp and force drivers
xcln clamp ready vss vss sg13_lv_nmos w=0.5u l=0.13u      $ release after ready is not critical, small for leakage
xclp clamp ready vdd vdd sg13_lv_pmos w=1.5u l=0.13u      $ clamp on 0.15 ns after ready into 25 fF
xfon force ready vss vss sg13_lv_nmos w=0.5u l=0.13u      $ release after ready is not critical, small for leakage
xfop force ready vdd vdd sg13_lv_pmos w=2u l=0.13u        $ force on 0.3 ns after ready into 60 fF

* header gate
* the nand waits for force, so the header turns off only after every crossing is forced.
* at wake sleep alone turns the header back on.
xhgp1 hdrb sleep vdd vdd sg13_lv_pmos w=0.8u l=0.2u       $ wake path into the driver gate, off in sleep, long channel for leakage
xhgp2 hdrb force vdd vdd sg13_lv_pmos w=0.3u l=0.2u       $ off in sleep, long channel for leakage
xhgn1 hdrb sleep hgs vss sg13_lv_nmos w=0.3u l=0.13u      $ weak, so the header waits until force is nearly full
xhgn2 hgs force vss vss sg13_lv_nmos w=0.3u l=0.13u       $ weak, so the header waits until force is nearly full
xhdn hdr hdrb vss vss sg13_lv_nmos w=1u l=0.13u           $ header gate low 0.2 ns after sleep at ss_cold, largest leaker of the vdd logic
xhdp hdr hdrb vdd vdd sg13_lv_pmos w=0.5u l=0.13u         $ slow header turn-off, vddp then decays over microseconds

* header and decap
xhdr vddp hdr vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8     $ 50 ohm on at tt, vddp back from 0 V in 0.6 ns at ss_cold, 0.12 uA off at ff_hot
xdec vddp vss cap_cmim w=26u l=26u                        $ 1 pF of mim over the periphery, no gate leakage, peak droop 67 to 58 mV at ss_cold

* rail-ready chain on vddp
xc1n c1 hdr vss vss sg13_lv_nmos w=0.3u l=0.13u           $ periphery-like minimum gate
xc1p c1 hdr vddp vddp sg13_lv_pmos w=0.6u l=0.13u         $ periphery-like minimum gate
xc2n c2 c1 vss vss sg13_lv_nmos w=0.3u l=0.13u            $ periphery-like minimum gate
xc2p c2 c1 vddp vddp sg13_lv_pmos w=0.6u l=0.13u          $ periphery-like minimum gate
xc3n rr c2 vss vss sg13_lv_nmos w=0.3u l=0.13u            $ periphery-like minimum gate
xc3p rr c2 vddp vddp sg13_lv_pmos w=0.6u l=0.13u          $ periphery-like minimum gate
cwc1 c1 vss 1f                                            $ 5 um of wire
cwc2 c2 vss 1f                                            $ 5 um of wire
cwrr rr vss 2f                                            $ 10 um of wire to the receiver

* wire loads
cwhdr hdr vss 5f                                          $ 25 um gate strap along the header fingers
cwsb sb vss 1f                                            $ 5 um to the receiver
cwreadyb readyb vss 1f                                    $ 5 um to the output stage
cwrx rx vss 0.5f                                          $ local wire inside the receiver stacks
cwry ry vss 0.5f
cwrz rz vss 0.5f
cwhgs hgs vss 0.5f
.ends sleep_ctrl
