# Logic: cap[1] released from the synchroniser's first stage

The relay that aligns the four capture domains at reset took `cap[1]` out of reset from the first stage of the `cap[0]` synchroniser, through a flop on `cap[3]`. That stage is the one that can go metastable when `rst_n` is released close to a `cap[0]` edge. The `cap[3]` flop read it 375 ps after the edge, while the synchroniser's second stage read it after 500 ps. Had it resolved between the two, domain 1 would have left reset one edge late with its divider one count behind the others, and its samples would have sat 4 UI out of place until calibration timed out (design review, L24). No simulation showed it, because Icarus has no flop that resolves late.

The relay now reads only the second stage. The `cap[1]` edge after that stage's edge is only 125 ps away, so `cap[1]` takes the second stage through a flop on `cap[2]` (250 ps, then 375 ps) and leaves reset one edge after domains 0, 2 and 3. Its divider starts from 0 instead of 3, so its load still comes 125 ps after that of domain 0. The first load after reset then carries one reset sample of `cap[1]`, and that load never reaches `data` (Receiver logic, Clocks and capture).

The first version took `cap[1]` from the `cap[2]` release flop itself. Verilator's lint stopped on it (SYNCASYNCNET), because that flop was then both an asynchronous reset and a data input. A separate relay flop on `cap[2]` with the same input mends it. Yosys merges the two identical flops in synthesis.

We ran the logic bench's `reset_release` case alone on the earlier relay and on this one. Both gave 4 zero words and the first symbol on the same `cap[0]` edge at ten release instants, two of them 1 ps either side of a `cap[0]` edge. A one-off run of the same case with releases every 7 ps over one word (286 instants) gave the same. A copy with `cap[1]` released one edge late and its divider left at 3 fails the case at every instant.
