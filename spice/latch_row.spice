* Input latch row
.subckt latch_row CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ LATCH CEL CELB WEL WELB A0L A0B A1L A1B A2L A2B A3L A3B
+ D0L D1L D2L D3L D4L D5L D6L D7L D8L D9L D10L D11L D12L D13L D14L D15L
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ READYB VDDP VDD VSS

* control and address latches
xlatch_ce CE LATCH CEL CELB VDDP VDD VSS input_latch
xlatch_we WE LATCH WEL WELB VDDP VDD VSS input_latch
xlatch_a0 A0 LATCH A0L A0B VDDP VDD VSS input_latch
xlatch_a1 A1 LATCH A1L A1B VDDP VDD VSS input_latch
xlatch_a2 A2 LATCH A2L A2B VDDP VDD VSS input_latch
xlatch_a3 A3 LATCH A3L A3B VDDP VDD VSS input_latch

* data latches, complement unused
xlatch_d0 D0 LATCH D0L d0b VDDP VDD VSS input_latch
xlatch_d1 D1 LATCH D1L d1b VDDP VDD VSS input_latch
xlatch_d2 D2 LATCH D2L d2b VDDP VDD VSS input_latch
xlatch_d3 D3 LATCH D3L d3b VDDP VDD VSS input_latch
xlatch_d4 D4 LATCH D4L d4b VDDP VDD VSS input_latch
xlatch_d5 D5 LATCH D5L d5b VDDP VDD VSS input_latch
xlatch_d6 D6 LATCH D6L d6b VDDP VDD VSS input_latch
xlatch_d7 D7 LATCH D7L d7b VDDP VDD VSS input_latch
xlatch_d8 D8 LATCH D8L d8b VDDP VDD VSS input_latch
xlatch_d9 D9 LATCH D9L d9b VDDP VDD VSS input_latch
xlatch_d10 D10 LATCH D10L d10b VDDP VDD VSS input_latch
xlatch_d11 D11 LATCH D11L d11b VDDP VDD VSS input_latch
xlatch_d12 D12 LATCH D12L d12b VDDP VDD VSS input_latch
xlatch_d13 D13 LATCH D13L d13b VDDP VDD VSS input_latch
xlatch_d14 D14 LATCH D14L d14b VDDP VDD VSS input_latch
xlatch_d15 D15 LATCH D15L d15b VDDP VDD VSS input_latch

* output clamps, on while READY is low
xqclamp0 Q0 READYB VSS q_clamp
xqclamp1 Q1 READYB VSS q_clamp
xqclamp2 Q2 READYB VSS q_clamp
xqclamp3 Q3 READYB VSS q_clamp
xqclamp4 Q4 READYB VSS q_clamp
xqclamp5 Q5 READYB VSS q_clamp
xqclamp6 Q6 READYB VSS q_clamp
xqclamp7 Q7 READYB VSS q_clamp
xqclamp8 Q8 READYB VSS q_clamp
xqclamp9 Q9 READYB VSS q_clamp
xqclamp10 Q10 READYB VSS q_clamp
xqclamp11 Q11 READYB VSS q_clamp
xqclamp12 Q12 READYB VSS q_clamp
xqclamp13 Q13 READYB VSS q_clamp
xqclamp14 Q14 READYB VSS q_clamp
xqclamp15 Q15 READYB VSS q_clamp
.ends
