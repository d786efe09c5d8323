# cml2cmos: decisions changed inside the capture window

The first transistor lane at tt decided every bit right, but 448 of the 889 captured bits changed within 100 ps of the capture sample. The lane samples 50 ps after each `cap<k>` edge, so the window ends 150 ps after the edge. The retiming latch reopens on the next rising edge of its clock, 125 ps after `cap<k>`, and with 18 ps from clock to `out` the next decision arrived at 143 ps.

A 6 fF capacitor (scaled by `cap_scale`) on the latch's storage node sets the clock-to-out delay to 56 ps at tt, 43 ps at ff_hot and 75 ps at ss_cold (cml2cmos bench). Each decision now stands until 168 ps after the capture edge at the fastest corner run. A decision still reaches `out` 318 ps after the comparator's sampling edge at tt and 340 ps at ss_cold, inside the 400 ps budget.
