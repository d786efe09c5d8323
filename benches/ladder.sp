ladder bench: full scale over the code, FS linearity in code + 1, kickback settling and current
* SUPPLY
Vdd vdd 0 {vdd}
Vladder vdd vddl 0

Xbias vbn vbp vcm_clk vcm_in vref_cm vdd 0 bias
Xladder c0 c1 c2 c3 c4 c5 rp0 rn0 rp1 rn1 rp2 rn2 rp3 rn3 rp4 rn4 rp5 rn5 rp6 rn6 vref_cm vbn vbp vddl 0 ladder

* CODE
* Code 31 for the first 2 ns with the kick at 500 ps, then codes 0 to 63 for 20 ns each.
Vc0 cs0 0 pwl(0 {1*vdd} 2n {1*vdd} 3n {0*vdd} 22n {0*vdd} 23n {1*vdd} 42n {1*vdd} 43n {0*vdd} 62n {0*vdd}
+ 63n {1*vdd} 82n {1*vdd} 83n {0*vdd} 102n {0*vdd} 103n {1*vdd} 122n {1*vdd} 123n {0*vdd} 142n {0*vdd}
+ 143n {1*vdd} 162n {1*vdd} 163n {0*vdd} 182n {0*vdd} 183n {1*vdd} 202n {1*vdd} 203n {0*vdd} 222n {0*vdd}
+ 223n {1*vdd} 242n {1*vdd} 243n {0*vdd} 262n {0*vdd} 263n {1*vdd} 282n {1*vdd} 283n {0*vdd} 302n {0*vdd}
+ 303n {1*vdd} 322n {1*vdd} 323n {0*vdd} 342n {0*vdd} 343n {1*vdd} 362n {1*vdd} 363n {0*vdd} 382n {0*vdd}
+ 383n {1*vdd} 402n {1*vdd} 403n {0*vdd} 422n {0*vdd} 423n {1*vdd} 442n {1*vdd} 443n {0*vdd} 462n {0*vdd}
+ 463n {1*vdd} 482n {1*vdd} 483n {0*vdd} 502n {0*vdd} 503n {1*vdd} 522n {1*vdd} 523n {0*vdd} 542n {0*vdd}
+ 543n {1*vdd} 562n {1*vdd} 563n {0*vdd} 582n {0*vdd} 583n {1*vdd} 602n {1*vdd} 603n {0*vdd} 622n {0*vdd}
+ 623n {1*vdd} 642n {1*vdd} 643n {0*vdd} 662n {0*vdd} 663n {1*vdd} 682n {1*vdd} 683n {0*vdd} 702n {0*vdd}
+ 703n {1*vdd} 722n {1*vdd} 723n {0*vdd} 742n {0*vdd} 743n {1*vdd} 762n {1*vdd} 763n {0*vdd} 782n {0*vdd}
+ 783n {1*vdd} 802n {1*vdd} 803n {0*vdd} 822n {0*vdd} 823n {1*vdd} 842n {1*vdd} 843n {0*vdd} 862n {0*vdd}
+ 863n {1*vdd} 882n {1*vdd} 883n {0*vdd} 902n {0*vdd} 903n {1*vdd} 922n {1*vdd} 923n {0*vdd} 942n {0*vdd}
+ 943n {1*vdd} 962n {1*vdd} 963n {0*vdd} 982n {0*vdd} 983n {1*vdd} 1002n {1*vdd} 1003n {0*vdd} 1022n {0*vdd}
+ 1023n {1*vdd} 1042n {1*vdd} 1043n {0*vdd} 1062n {0*vdd} 1063n {1*vdd} 1082n {1*vdd} 1083n {0*vdd} 1102n {0*vdd}
+ 1103n {1*vdd} 1122n {1*vdd} 1123n {0*vdd} 1142n {0*vdd} 1143n {1*vdd} 1162n {1*vdd} 1163n {0*vdd} 1182n {0*vdd}
+ 1183n {1*vdd} 1202n {1*vdd} 1203n {0*vdd} 1222n {0*vdd} 1223n {1*vdd} 1242n {1*vdd} 1243n {0*vdd} 1262n {0*vdd}
+ 1263n {1*vdd} 1282n {1*vdd})
Rc0 cs0 c0 1k
Vc1 cs1 0 pwl(0 {1*vdd} 2n {1*vdd} 3n {0*vdd} 22n {0*vdd} 23n {0*vdd} 42n {0*vdd} 43n {1*vdd} 62n {1*vdd}
+ 63n {1*vdd} 82n {1*vdd} 83n {0*vdd} 102n {0*vdd} 103n {0*vdd} 122n {0*vdd} 123n {1*vdd} 142n {1*vdd}
+ 143n {1*vdd} 162n {1*vdd} 163n {0*vdd} 182n {0*vdd} 183n {0*vdd} 202n {0*vdd} 203n {1*vdd} 222n {1*vdd}
+ 223n {1*vdd} 242n {1*vdd} 243n {0*vdd} 262n {0*vdd} 263n {0*vdd} 282n {0*vdd} 283n {1*vdd} 302n {1*vdd}
+ 303n {1*vdd} 322n {1*vdd} 323n {0*vdd} 342n {0*vdd} 343n {0*vdd} 362n {0*vdd} 363n {1*vdd} 382n {1*vdd}
+ 383n {1*vdd} 402n {1*vdd} 403n {0*vdd} 422n {0*vdd} 423n {0*vdd} 442n {0*vdd} 443n {1*vdd} 462n {1*vdd}
+ 463n {1*vdd} 482n {1*vdd} 483n {0*vdd} 502n {0*vdd} 503n {0*vdd} 522n {0*vdd} 523n {1*vdd} 542n {1*vdd}
+ 543n {1*vdd} 562n {1*vdd} 563n {0*vdd} 582n {0*vdd} 583n {0*vdd} 602n {0*vdd} 603n {1*vdd} 622n {1*vdd}
+ 623n {1*vdd} 642n {1*vdd} 643n {0*vdd} 662n {0*vdd} 663n {0*vdd} 682n {0*vdd} 683n {1*vdd} 702n {1*vdd}
+ 703n {1*vdd} 722n {1*vdd} 723n {0*vdd} 742n {0*vdd} 743n {0*vdd} 762n {0*vdd} 763n {1*vdd} 782n {1*vdd}
+ 783n {1*vdd} 802n {1*vdd} 803n {0*vdd} 822n {0*vdd} 823n {0*vdd} 842n {0*vdd} 843n {1*vdd} 862n {1*vdd}
+ 863n {1*vdd} 882n {1*vdd} 883n {0*vdd} 902n {0*vdd} 903n {0*vdd} 922n {0*vdd} 923n {1*vdd} 942n {1*vdd}
+ 943n {1*vdd} 962n {1*vdd} 963n {0*vdd} 982n {0*vdd} 983n {0*vdd} 1002n {0*vdd} 1003n {1*vdd} 1022n {1*vdd}
+ 1023n {1*vdd} 1042n {1*vdd} 1043n {0*vdd} 1062n {0*vdd} 1063n {0*vdd} 1082n {0*vdd} 1083n {1*vdd} 1102n {1*vdd}
+ 1103n {1*vdd} 1122n {1*vdd} 1123n {0*vdd} 1142n {0*vdd} 1143n {0*vdd} 1162n {0*vdd} 1163n {1*vdd} 1182n {1*vdd}
+ 1183n {1*vdd} 1202n {1*vdd} 1203n {0*vdd} 1222n {0*vdd} 1223n {0*vdd} 1242n {0*vdd} 1243n {1*vdd} 1262n {1*vdd}
+ 1263n {1*vdd} 1282n {1*vdd})
Rc1 cs1 c1 1k
Vc2 cs2 0 pwl(0 {1*vdd} 2n {1*vdd} 3n {0*vdd} 22n {0*vdd} 23n {0*vdd} 42n {0*vdd} 43n {0*vdd} 62n {0*vdd}
+ 63n {0*vdd} 82n {0*vdd} 83n {1*vdd} 102n {1*vdd} 103n {1*vdd} 122n {1*vdd} 123n {1*vdd} 142n {1*vdd}
+ 143n {1*vdd} 162n {1*vdd} 163n {0*vdd} 182n {0*vdd} 183n {0*vdd} 202n {0*vdd} 203n {0*vdd} 222n {0*vdd}
+ 223n {0*vdd} 242n {0*vdd} 243n {1*vdd} 262n {1*vdd} 263n {1*vdd} 282n {1*vdd} 283n {1*vdd} 302n {1*vdd}
+ 303n {1*vdd} 322n {1*vdd} 323n {0*vdd} 342n {0*vdd} 343n {0*vdd} 362n {0*vdd} 363n {0*vdd} 382n {0*vdd}
+ 383n {0*vdd} 402n {0*vdd} 403n {1*vdd} 422n {1*vdd} 423n {1*vdd} 442n {1*vdd} 443n {1*vdd} 462n {1*vdd}
+ 463n {1*vdd} 482n {1*vdd} 483n {0*vdd} 502n {0*vdd} 503n {0*vdd} 522n {0*vdd} 523n {0*vdd} 542n {0*vdd}
+ 543n {0*vdd} 562n {0*vdd} 563n {1*vdd} 582n {1*vdd} 583n {1*vdd} 602n {1*vdd} 603n {1*vdd} 622n {1*vdd}
+ 623n {1*vdd} 642n {1*vdd} 643n {0*vdd} 662n {0*vdd} 663n {0*vdd} 682n {0*vdd} 683n {0*vdd} 702n {0*vdd}
+ 703n {0*vdd} 722n {0*vdd} 723n {1*vdd} 742n {1*vdd} 743n {1*vdd} 762n {1*vdd} 763n {1*vdd} 782n {1*vdd}
+ 783n {1*vdd} 802n {1*vdd} 803n {0*vdd} 822n {0*vdd} 823n {0*vdd} 842n {0*vdd} 843n {0*vdd} 862n {0*vdd}
+ 863n {0*vdd} 882n {0*vdd} 883n {1*vdd} 902n {1*vdd} 903n {1*vdd} 922n {1*vdd} 923n {1*vdd} 942n {1*vdd}
+ 943n {1*vdd} 962n {1*vdd} 963n {0*vdd} 982n {0*vdd} 983n {0*vdd} 1002n {0*vdd} 1003n {0*vdd} 1022n {0*vdd}
+ 1023n {0*vdd} 1042n {0*vdd} 1043n {1*vdd} 1062n {1*vdd} 1063n {1*vdd} 1082n {1*vdd} 1083n {1*vdd} 1102n {1*vdd}
+ 1103n {1*vdd} 1122n {1*vdd} 1123n {0*vdd} 1142n {0*vdd} 1143n {0*vdd} 1162n {0*vdd} 1163n {0*vdd} 1182n {0*vdd}
+ 1183n {0*vdd} 1202n {0*vdd} 1203n {1*vdd} 1222n {1*vdd} 1223n {1*vdd} 1242n {1*vdd} 1243n {1*vdd} 1262n {1*vdd}
+ 1263n {1*vdd} 1282n {1*vdd})
Rc2 cs2 c2 1k
Vc3 cs3 0 pwl(0 {1*vdd} 2n {1*vdd} 3n {0*vdd} 22n {0*vdd} 23n {0*vdd} 42n {0*vdd} 43n {0*vdd} 62n {0*vdd}
+ 63n {0*vdd} 82n {0*vdd} 83n {0*vdd} 102n {0*vdd} 103n {0*vdd} 122n {0*vdd} 123n {0*vdd} 142n {0*vdd}
+ 143n {0*vdd} 162n {0*vdd} 163n {1*vdd} 182n {1*vdd} 183n {1*vdd} 202n {1*vdd} 203n {1*vdd} 222n {1*vdd}
+ 223n {1*vdd} 242n {1*vdd} 243n {1*vdd} 262n {1*vdd} 263n {1*vdd} 282n {1*vdd} 283n {1*vdd} 302n {1*vdd}
+ 303n {1*vdd} 322n {1*vdd} 323n {0*vdd} 342n {0*vdd} 343n {0*vdd} 362n {0*vdd} 363n {0*vdd} 382n {0*vdd}
+ 383n {0*vdd} 402n {0*vdd} 403n {0*vdd} 422n {0*vdd} 423n {0*vdd} 442n {0*vdd} 443n {0*vdd} 462n {0*vdd}
+ 463n {0*vdd} 482n {0*vdd} 483n {1*vdd} 502n {1*vdd} 503n {1*vdd} 522n {1*vdd} 523n {1*vdd} 542n {1*vdd}
+ 543n {1*vdd} 562n {1*vdd} 563n {1*vdd} 582n {1*vdd} 583n {1*vdd} 602n {1*vdd} 603n {1*vdd} 622n {1*vdd}
+ 623n {1*vdd} 642n {1*vdd} 643n {0*vdd} 662n {0*vdd} 663n {0*vdd} 682n {0*vdd} 683n {0*vdd} 702n {0*vdd}
+ 703n {0*vdd} 722n {0*vdd} 723n {0*vdd} 742n {0*vdd} 743n {0*vdd} 762n {0*vdd} 763n {0*vdd} 782n {0*vdd}
+ 783n {0*vdd} 802n {0*vdd} 803n {1*vdd} 822n {1*vdd} 823n {1*vdd} 842n {1*vdd} 843n {1*vdd} 862n {1*vdd}
+ 863n {1*vdd} 882n {1*vdd} 883n {1*vdd} 902n {1*vdd} 903n {1*vdd} 922n {1*vdd} 923n {1*vdd} 942n {1*vdd}
+ 943n {1*vdd} 962n {1*vdd} 963n {0*vdd} 982n {0*vdd} 983n {0*vdd} 1002n {0*vdd} 1003n {0*vdd} 1022n {0*vdd}
+ 1023n {0*vdd} 1042n {0*vdd} 1043n {0*vdd} 1062n {0*vdd} 1063n {0*vdd} 1082n {0*vdd} 1083n {0*vdd} 1102n {0*vdd}
+ 1103n {0*vdd} 1122n {0*vdd} 1123n {1*vdd} 1142n {1*vdd} 1143n {1*vdd} 1162n {1*vdd} 1163n {1*vdd} 1182n {1*vdd}
+ 1183n {1*vdd} 1202n {1*vdd} 1203n {1*vdd} 1222n {1*vdd} 1223n {1*vdd} 1242n {1*vdd} 1243n {1*vdd} 1262n {1*vdd}
+ 1263n {1*vdd} 1282n {1*vdd})
Rc3 cs3 c3 1k
Vc4 cs4 0 pwl(0 {1*vdd} 2n {1*vdd} 3n {0*vdd} 22n {0*vdd} 23n {0*vdd} 42n {0*vdd} 43n {0*vdd} 62n {0*vdd}
+ 63n {0*vdd} 82n {0*vdd} 83n {0*vdd} 102n {0*vdd} 103n {0*vdd} 122n {0*vdd} 123n {0*vdd} 142n {0*vdd}
+ 143n {0*vdd} 162n {0*vdd} 163n {0*vdd} 182n {0*vdd} 183n {0*vdd} 202n {0*vdd} 203n {0*vdd} 222n {0*vdd}
+ 223n {0*vdd} 242n {0*vdd} 243n {0*vdd} 262n {0*vdd} 263n {0*vdd} 282n {0*vdd} 283n {0*vdd} 302n {0*vdd}
+ 303n {0*vdd} 322n {0*vdd} 323n {1*vdd} 342n {1*vdd} 343n {1*vdd} 362n {1*vdd} 363n {1*vdd} 382n {1*vdd}
+ 383n {1*vdd} 402n {1*vdd} 403n {1*vdd} 422n {1*vdd} 423n {1*vdd} 442n {1*vdd} 443n {1*vdd} 462n {1*vdd}
+ 463n {1*vdd} 482n {1*vdd} 483n {1*vdd} 502n {1*vdd} 503n {1*vdd} 522n {1*vdd} 523n {1*vdd} 542n {1*vdd}
+ 543n {1*vdd} 562n {1*vdd} 563n {1*vdd} 582n {1*vdd} 583n {1*vdd} 602n {1*vdd} 603n {1*vdd} 622n {1*vdd}
+ 623n {1*vdd} 642n {1*vdd} 643n {0*vdd} 662n {0*vdd} 663n {0*vdd} 682n {0*vdd} 683n {0*vdd} 702n {0*vdd}
+ 703n {0*vdd} 722n {0*vdd} 723n {0*vdd} 742n {0*vdd} 743n {0*vdd} 762n {0*vdd} 763n {0*vdd} 782n {0*vdd}
+ 783n {0*vdd} 802n {0*vdd} 803n {0*vdd} 822n {0*vdd} 823n {0*vdd} 842n {0*vdd} 843n {0*vdd} 862n {0*vdd}
+ 863n {0*vdd} 882n {0*vdd} 883n {0*vdd} 902n {0*vdd} 903n {0*vdd} 922n {0*vdd} 923n {0*vdd} 942n {0*vdd}
+ 943n {0*vdd} 962n {0*vdd} 963n {1*vdd} 982n {1*vdd} 983n {1*vdd} 1002n {1*vdd} 1003n {1*vdd} 1022n {1*vdd}
+ 1023n {1*vdd} 1042n {1*vdd} 1043n {1*vdd} 1062n {1*vdd} 1063n {1*vdd} 1082n {1*vdd} 1083n {1*vdd} 1102n {1*vdd}
+ 1103n {1*vdd} 1122n {1*vdd} 1123n {1*vdd} 1142n {1*vdd} 1143n {1*vdd} 1162n {1*vdd} 1163n {1*vdd} 1182n {1*vdd}
+ 1183n {1*vdd} 1202n {1*vdd} 1203n {1*vdd} 1222n {1*vdd} 1223n {1*vdd} 1242n {1*vdd} 1243n {1*vdd} 1262n {1*vdd}
+ 1263n {1*vdd} 1282n {1*vdd})
Rc4 cs4 c4 1k
Vc5 cs5 0 pwl(0 {0*vdd} 2n {0*vdd} 3n {0*vdd} 22n {0*vdd} 23n {0*vdd} 42n {0*vdd} 43n {0*vdd} 62n {0*vdd}
+ 63n {0*vdd} 82n {0*vdd} 83n {0*vdd} 102n {0*vdd} 103n {0*vdd} 122n {0*vdd} 123n {0*vdd} 142n {0*vdd}
+ 143n {0*vdd} 162n {0*vdd} 163n {0*vdd} 182n {0*vdd} 183n {0*vdd} 202n {0*vdd} 203n {0*vdd} 222n {0*vdd}
+ 223n {0*vdd} 242n {0*vdd} 243n {0*vdd} 262n {0*vdd} 263n {0*vdd} 282n {0*vdd} 283n {0*vdd} 302n {0*vdd}
+ 303n {0*vdd} 322n {0*vdd} 323n {0*vdd} 342n {0*vdd} 343n {0*vdd} 362n {0*vdd} 363n {0*vdd} 382n {0*vdd}
+ 383n {0*vdd} 402n {0*vdd} 403n {0*vdd} 422n {0*vdd} 423n {0*vdd} 442n {0*vdd} 443n {0*vdd} 462n {0*vdd}
+ 463n {0*vdd} 482n {0*vdd} 483n {0*vdd} 502n {0*vdd} 503n {0*vdd} 522n {0*vdd} 523n {0*vdd} 542n {0*vdd}
+ 543n {0*vdd} 562n {0*vdd} 563n {0*vdd} 582n {0*vdd} 583n {0*vdd} 602n {0*vdd} 603n {0*vdd} 622n {0*vdd}
+ 623n {0*vdd} 642n {0*vdd} 643n {1*vdd} 662n {1*vdd} 663n {1*vdd} 682n {1*vdd} 683n {1*vdd} 702n {1*vdd}
+ 703n {1*vdd} 722n {1*vdd} 723n {1*vdd} 742n {1*vdd} 743n {1*vdd} 762n {1*vdd} 763n {1*vdd} 782n {1*vdd}
+ 783n {1*vdd} 802n {1*vdd} 803n {1*vdd} 822n {1*vdd} 823n {1*vdd} 842n {1*vdd} 843n {1*vdd} 862n {1*vdd}
+ 863n {1*vdd} 882n {1*vdd} 883n {1*vdd} 902n {1*vdd} 903n {1*vdd} 922n {1*vdd} 923n {1*vdd} 942n {1*vdd}
+ 943n {1*vdd} 962n {1*vdd} 963n {1*vdd} 982n {1*vdd} 983n {1*vdd} 1002n {1*vdd} 1003n {1*vdd} 1022n {1*vdd}
+ 1023n {1*vdd} 1042n {1*vdd} 1043n {1*vdd} 1062n {1*vdd} 1063n {1*vdd} 1082n {1*vdd} 1083n {1*vdd} 1102n {1*vdd}
+ 1103n {1*vdd} 1122n {1*vdd} 1123n {1*vdd} 1142n {1*vdd} 1143n {1*vdd} 1162n {1*vdd} 1163n {1*vdd} 1182n {1*vdd}
+ 1183n {1*vdd} 1202n {1*vdd} 1203n {1*vdd} 1222n {1*vdd} 1223n {1*vdd} 1242n {1*vdd} 1243n {1*vdd} 1262n {1*vdd}
+ 1263n {1*vdd} 1282n {1*vdd})
Rc5 cs5 c5 1k

* PREAMP LOADS
* The slice's 28 preamps in their reset state, gates on the taps, held inputs at the common mode.
Xp0_0 vref_cm vref_cm rp0 rn0 op0_0 on0_0 0 vdd 0 vdd vbn vdd 0 preamp
Xp0_1 vref_cm vref_cm rp1 rn1 op0_1 on0_1 0 vdd 0 vdd vbn vdd 0 preamp
Xp0_2 vref_cm vref_cm rp2 rn2 op0_2 on0_2 0 vdd 0 vdd vbn vdd 0 preamp
Xp0_3 vref_cm vref_cm rp3 rn3 op0_3 on0_3 0 vdd 0 vdd vbn vdd 0 preamp
Xp0_4 vref_cm vref_cm rp4 rn4 op0_4 on0_4 0 vdd 0 vdd vbn vdd 0 preamp
Xp0_5 vref_cm vref_cm rp5 rn5 op0_5 on0_5 0 vdd 0 vdd vbn vdd 0 preamp
Xp0_6 vref_cm vref_cm rp6 rn6 op0_6 on0_6 0 vdd 0 vdd vbn vdd 0 preamp
Xp1_0 vref_cm vref_cm rp0 rn0 op1_0 on1_0 0 vdd 0 vdd vbn vdd 0 preamp
Xp1_1 vref_cm vref_cm rp1 rn1 op1_1 on1_1 0 vdd 0 vdd vbn vdd 0 preamp
Xp1_2 vref_cm vref_cm rp2 rn2 op1_2 on1_2 0 vdd 0 vdd vbn vdd 0 preamp
Xp1_3 vref_cm vref_cm rp3 rn3 op1_3 on1_3 0 vdd 0 vdd vbn vdd 0 preamp
Xp1_4 vref_cm vref_cm rp4 rn4 op1_4 on1_4 0 vdd 0 vdd vbn vdd 0 preamp
Xp1_5 vref_cm vref_cm rp5 rn5 op1_5 on1_5 0 vdd 0 vdd vbn vdd 0 preamp
Xp1_6 vref_cm vref_cm rp6 rn6 op1_6 on1_6 0 vdd 0 vdd vbn vdd 0 preamp
Xp2_0 vref_cm vref_cm rp0 rn0 op2_0 on2_0 0 vdd 0 vdd vbn vdd 0 preamp
Xp2_1 vref_cm vref_cm rp1 rn1 op2_1 on2_1 0 vdd 0 vdd vbn vdd 0 preamp
Xp2_2 vref_cm vref_cm rp2 rn2 op2_2 on2_2 0 vdd 0 vdd vbn vdd 0 preamp
Xp2_3 vref_cm vref_cm rp3 rn3 op2_3 on2_3 0 vdd 0 vdd vbn vdd 0 preamp
Xp2_4 vref_cm vref_cm rp4 rn4 op2_4 on2_4 0 vdd 0 vdd vbn vdd 0 preamp
Xp2_5 vref_cm vref_cm rp5 rn5 op2_5 on2_5 0 vdd 0 vdd vbn vdd 0 preamp
Xp2_6 vref_cm vref_cm rp6 rn6 op2_6 on2_6 0 vdd 0 vdd vbn vdd 0 preamp
Xp3_0 vref_cm vref_cm rp0 rn0 op3_0 on3_0 0 vdd 0 vdd vbn vdd 0 preamp
Xp3_1 vref_cm vref_cm rp1 rn1 op3_1 on3_1 0 vdd 0 vdd vbn vdd 0 preamp
Xp3_2 vref_cm vref_cm rp2 rn2 op3_2 on3_2 0 vdd 0 vdd vbn vdd 0 preamp
Xp3_3 vref_cm vref_cm rp3 rn3 op3_3 on3_3 0 vdd 0 vdd vbn vdd 0 preamp
Xp3_4 vref_cm vref_cm rp4 rn4 op3_4 on3_4 0 vdd 0 vdd vbn vdd 0 preamp
Xp3_5 vref_cm vref_cm rp5 rn5 op3_5 on3_5 0 vdd 0 vdd vbn vdd 0 preamp
Xp3_6 vref_cm vref_cm rp6 rn6 op3_6 on3_6 0 vdd 0 vdd vbn vdd 0 preamp

* KICKBACK
* One comparator bank switching moves seven reference gates of 0.62 fF by up to 0.3 V,
* about 1.3 fC, on top of the preamps above. Every port takes that whole charge at once, with the same sign, as a
* 10 ps triangle, which overstates a port's share by seven.
Ikrp0 0 rp0 pwl(0 0 500p 0 505p 0.26m 510p 0)
Ikrn0 0 rn0 pwl(0 0 500p 0 505p 0.26m 510p 0)
Ikrp1 0 rp1 pwl(0 0 500p 0 505p 0.26m 510p 0)
Ikrn1 0 rn1 pwl(0 0 500p 0 505p 0.26m 510p 0)
Ikrp2 0 rp2 pwl(0 0 500p 0 505p 0.26m 510p 0)
Ikrn2 0 rn2 pwl(0 0 500p 0 505p 0.26m 510p 0)
Ikrp3 0 rp3 pwl(0 0 500p 0 505p 0.26m 510p 0)
Ikrn3 0 rn3 pwl(0 0 500p 0 505p 0.26m 510p 0)
Ikrp4 0 rp4 pwl(0 0 500p 0 505p 0.26m 510p 0)
Ikrn4 0 rn4 pwl(0 0 500p 0 505p 0.26m 510p 0)
Ikrp5 0 rp5 pwl(0 0 500p 0 505p 0.26m 510p 0)
Ikrn5 0 rn5 pwl(0 0 500p 0 505p 0.26m 510p 0)
Ikrp6 0 rp6 pwl(0 0 500p 0 505p 0.26m 510p 0)
Ikrn6 0 rn6 pwl(0 0 500p 0 505p 0.26m 510p 0)

* The reference loops' operating point does not converge at ff_cold without a shunt on
* every node, as in the lane. 1 Gohm leaks about 1 nA.
.option method=gear
.options rshunt=1e9
.control
tran 1p 2n

* CODE 31
let fsw = 8*(-3*(v(rp0)-v(rn0)) + -2*(v(rp1)-v(rn1)) + -1*(v(rp2)-v(rn2)) + 1*(v(rp4)-v(rn4)) + 2*(v(rp5)-v(rn5)) + 3*(v(rp6)-v(rn6)))/28
let fs_mvppd = fsw[0]*1e3
let lsb_mv = fs_mvppd/8
let current_ma = i(vladder)[0]*1e3
print fs_mvppd lsb_mv current_ma

* KICKBACK SETTLING
let dev = abs(v(rp0) - v(rp0)[0])
let one = abs(v(rn0) - v(rn0)[0])
let dev = (dev + one + abs(dev - one))/2
let one = abs(v(rp1) - v(rp1)[0])
let dev = (dev + one + abs(dev - one))/2
let one = abs(v(rn1) - v(rn1)[0])
let dev = (dev + one + abs(dev - one))/2
let one = abs(v(rp2) - v(rp2)[0])
let dev = (dev + one + abs(dev - one))/2
let one = abs(v(rn2) - v(rn2)[0])
let dev = (dev + one + abs(dev - one))/2
let one = abs(v(rp3) - v(rp3)[0])
let dev = (dev + one + abs(dev - one))/2
let one = abs(v(rn3) - v(rn3)[0])
let dev = (dev + one + abs(dev - one))/2
let one = abs(v(rp4) - v(rp4)[0])
let dev = (dev + one + abs(dev - one))/2
let one = abs(v(rn4) - v(rn4)[0])
let dev = (dev + one + abs(dev - one))/2
let one = abs(v(rp5) - v(rp5)[0])
let dev = (dev + one + abs(dev - one))/2
let one = abs(v(rn5) - v(rn5)[0])
let dev = (dev + one + abs(dev - one))/2
let one = abs(v(rp6) - v(rp6)[0])
let dev = (dev + one + abs(dev - one))/2
let one = abs(v(rn6) - v(rn6)[0])
let dev = (dev + one + abs(dev - one))/2
let limit = 0.05*lsb_mv*1e-3
meas tran kick_peak max dev from=0.5n to=2n
let kick_peak_mv = kick_peak*1e3
let settle_ps = 0
if kick_peak > limit
  meas tran kick_end when dev=$&limit fall=last from=0.5n to=2n
  let settle_ps = (kick_end - 500p)*1e12
end
print kick_peak_mv settle_ps

* FULL SCALE OVER THE CODE
tran 0.5n 1.282u 0 20p
let fsw = 8*(-3*(v(rp0)-v(rn0)) + -2*(v(rp1)-v(rn1)) + -1*(v(rp2)-v(rn2)) + 1*(v(rp4)-v(rn4)) + 2*(v(rp5)-v(rn5)) + 3*(v(rp6)-v(rn6)))/28
linearize fsw
let fs = vector(64)
let code = 0
while code < 64
  let index = (2n + 20n*code + 19n)/(time[1] - time[0])
  let fs[code] = fsw[index]*1e3
  let code = code + 1
end
let fs_code0_mvppd = fs[0]
let fs_code63_mvppd = fs[63]
let step_mv = (fs[63] - fs[0])/63
let dnl = vector(63)
let inl = vector(64)
let code = 0
while code < 63
  let dnl[code] = (fs[code + 1] - fs[code])/step_mv - 1
  let inl[code + 1] = (fs[code + 1] - fs[0])/step_mv - code - 1
  let code = code + 1
end
let dnl_max_lsb = vecmax(abs(dnl))
let inl_max_lsb = vecmax(abs(inl))
let fs_code47_mvppd = fs[47]
print fs_code0_mvppd fs_code47_mvppd fs_code63_mvppd step_mv dnl_max_lsb inl_max_lsb

* FS OVER CODE + 1
let ratio = vector(56)
let code = 8
while code < 64
  let ratio[code - 8] = fs[code]/(code + 1)
  let code = code + 1
end
let ratio_mean = mean(ratio)
let fs_ratio_dev_pct = vecmax(abs(ratio/ratio_mean - 1))*100
let fs_code8_mvppd = fs[8]
print fs_code8_mvppd ratio_mean fs_ratio_dev_pct
.endc
.end
