.subckt slice rxp rxn ckip ckin ckqp ckqn code0 code1 code2 code3 code4 code5
+ d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 d0_6 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6
+ cap0 cap1 cap2 cap3 vdd vss
+ params: dvt_in_0_0=0 dvt_in_0_1=0 dvt_in_0_2=0 dvt_in_0_3=0 dvt_in_0_4=0 dvt_in_0_5=0 dvt_in_0_6=0
+ dvt_in_1_0=0 dvt_in_1_1=0 dvt_in_1_2=0 dvt_in_1_3=0 dvt_in_1_4=0 dvt_in_1_5=0 dvt_in_1_6=0
+ dvt_in_2_0=0 dvt_in_2_1=0 dvt_in_2_2=0 dvt_in_2_3=0 dvt_in_2_4=0 dvt_in_2_5=0 dvt_in_2_6=0
+ dvt_in_3_0=0 dvt_in_3_1=0 dvt_in_3_2=0 dvt_in_3_3=0 dvt_in_3_4=0 dvt_in_3_5=0 dvt_in_3_6=0

* BIAS AND INPUT
xbias vbn vbp vcm_clk vcm_in vref_cm vdd vss bias
xterm rxp rxn tapp tapn vcm_in vdd vss rx_term
xctle tapp tapn ctp ctn vbn vdd vss ctle

* CLOCK BUFFERS
* Phases 0 and 2 share the I pair, 1 and 3 the Q pair, swapped for the later phase.
xck0 ckip ckin lckp0 lckn0 cap0 cmosb0 vcm_clk vbn vdd vss clkbuf
xck1 ckqp ckqn lckp1 lckn1 cap1 cmosb1 vcm_clk vbn vdd vss clkbuf
xck2 ckin ckip lckp2 lckn2 cap2 cmosb2 vcm_clk vbn vdd vss clkbuf
xck3 ckqn ckqp lckp3 lckn3 cap3 cmosb3 vcm_clk vbn vdd vss clkbuf

* TRACK AND HOLD
xth0 ctp ctn cap0 cmosb0 hp0 hn0 vdd vss track_hold
xth1 ctp ctn cap1 cmosb1 hp1 hn1 vdd vss track_hold
xth2 ctp ctn cap2 cmosb2 hp2 hn2 vdd vss track_hold
xth3 ctp ctn cap3 cmosb3 hp3 hn3 vdd vss track_hold

* REFERENCE LADDER
xladder code0 code1 code2 code3 code4 code5 rp0 rn0 rp1 rn1 rp2 rn2 rp3 rn3 rp4 rn4 rp5 rn5 rp6 rn6 vref_cm vbn vbp vdd vss ladder

* SUB-ADCS
* Sub-ADC k latches on phase k+1, one UI after its T/H samples, and its preamps reset while T/H k
* still holds and phase k+1 is low, so they take phase k's CMOS clock as well.
xadc0 hp0 hn0 rp0 rn0 rp1 rn1 rp2 rn2 rp3 rn3 rp4 rn4 rp5 rn5 rp6 rn6 lckp1 lckn1 cap1 cmosb1 cap0 cmosb0 d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 d0_6 vbn vdd vss subadc
+ dvt_in0={dvt_in_0_0} dvt_in1={dvt_in_0_1} dvt_in2={dvt_in_0_2} dvt_in3={dvt_in_0_3} dvt_in4={dvt_in_0_4} dvt_in5={dvt_in_0_5} dvt_in6={dvt_in_0_6}
xadc1 hp1 hn1 rp0 rn0 rp1 rn1 rp2 rn2 rp3 rn3 rp4 rn4 rp5 rn5 rp6 rn6 lckp2 lckn2 cap2 cmosb2 cap1 cmosb1 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 vbn vdd vss subadc
+ dvt_in0={dvt_in_1_0} dvt_in1={dvt_in_1_1} dvt_in2={dvt_in_1_2} dvt_in3={dvt_in_1_3} dvt_in4={dvt_in_1_4} dvt_in5={dvt_in_1_5} dvt_in6={dvt_in_1_6}
xadc2 hp2 hn2 rp0 rn0 rp1 rn1 rp2 rn2 rp3 rn3 rp4 rn4 rp5 rn5 rp6 rn6 lckp3 lckn3 cap3 cmosb3 cap2 cmosb2 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 vbn vdd vss subadc
+ dvt_in0={dvt_in_2_0} dvt_in1={dvt_in_2_1} dvt_in2={dvt_in_2_2} dvt_in3={dvt_in_2_3} dvt_in4={dvt_in_2_4} dvt_in5={dvt_in_2_5} dvt_in6={dvt_in_2_6}
xadc3 hp3 hn3 rp0 rn0 rp1 rn1 rp2 rn2 rp3 rn3 rp4 rn4 rp5 rn5 rp6 rn6 lckp0 lckn0 cap0 cmosb0 cap3 cmosb3 d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6 vbn vdd vss subadc
+ dvt_in0={dvt_in_3_0} dvt_in1={dvt_in_3_1} dvt_in2={dvt_in_3_2} dvt_in3={dvt_in_3_3} dvt_in4={dvt_in_3_4} dvt_in5={dvt_in_3_5} dvt_in6={dvt_in_3_6}
.ends slice
