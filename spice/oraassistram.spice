* oraassistram top level
* Typed out by spice/generate_top.py; edit the generator, not this file.

.include column.spice
.include row_decoder.spice
.include control.spice

.subckt oraassistram CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 ASSIST0 ASSIST1 PD VDD VSS

* always-on power control and periphery header
xpower PD CLK PDL READY READYB VDD VSS power_control
xheader PDL VDD VDDP VSS header

* input latches, closed while LATCH is high
xlatch_ce CE LATCH CEL CELB VDDP VDD VSS input_latch
xlatch_we WE LATCH WEL WELB VDDP VDD VSS input_latch
xlatch_a0 A0 LATCH A0L A0B VDDP VDD VSS input_latch
xlatch_a1 A1 LATCH A1L A1B VDDP VDD VSS input_latch
xlatch_a2 A2 LATCH A2L A2B VDDP VDD VSS input_latch
xlatch_a3 A3 LATCH A3L A3B VDDP VDD VSS input_latch
xlatch_d0 D0 LATCH D0L D0B VDDP VDD VSS input_latch
xlatch_d1 D1 LATCH D1L D1B VDDP VDD VSS input_latch
xlatch_d2 D2 LATCH D2L D2B VDDP VDD VSS input_latch
xlatch_d3 D3 LATCH D3L D3B VDDP VDD VSS input_latch
xlatch_d4 D4 LATCH D4L D4B VDDP VDD VSS input_latch
xlatch_d5 D5 LATCH D5L D5B VDDP VDD VSS input_latch
xlatch_d6 D6 LATCH D6L D6B VDDP VDD VSS input_latch
xlatch_d7 D7 LATCH D7L D7B VDDP VDD VSS input_latch
xlatch_d8 D8 LATCH D8L D8B VDDP VDD VSS input_latch
xlatch_d9 D9 LATCH D9L D9B VDDP VDD VSS input_latch
xlatch_d10 D10 LATCH D10L D10B VDDP VDD VSS input_latch
xlatch_d11 D11 LATCH D11L D11B VDDP VDD VSS input_latch
xlatch_d12 D12 LATCH D12L D12B VDDP VDD VSS input_latch
xlatch_d13 D13 LATCH D13L D13B VDDP VDD VSS input_latch
xlatch_d14 D14 LATCH D14L D14B VDDP VDD VSS input_latch
xlatch_d15 D15 LATCH D15L D15B VDDP VDD VSS input_latch

* cycle control and assist degree
xcontrol CLK CEL WEL READY LATCH PREB WEN WEN_B REN_B QEN CLAMP KICK VDDP VDD VSS control
xassist ASSIST0 ASSIST1 KICK KICKA KICKB KICKC VDDP VDD VSS assist_select

* row decoder
xdecoder A0L A0B A1L A1B A2L A2B A3L A3B WEN_B REN_B READYB WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDDP VDD VSS row_decoder

* columns, one per bit
xcol0 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PREB D0L WEN CLAMP KICKA KICKB KICKC QEN Q0 VDDP VDD VSS column
xcol1 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PREB D1L WEN CLAMP KICKA KICKB KICKC QEN Q1 VDDP VDD VSS column
xcol2 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PREB D2L WEN CLAMP KICKA KICKB KICKC QEN Q2 VDDP VDD VSS column
xcol3 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PREB D3L WEN CLAMP KICKA KICKB KICKC QEN Q3 VDDP VDD VSS column
xcol4 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PREB D4L WEN CLAMP KICKA KICKB KICKC QEN Q4 VDDP VDD VSS column
xcol5 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PREB D5L WEN CLAMP KICKA KICKB KICKC QEN Q5 VDDP VDD VSS column
xcol6 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PREB D6L WEN CLAMP KICKA KICKB KICKC QEN Q6 VDDP VDD VSS column
xcol7 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PREB D7L WEN CLAMP KICKA KICKB KICKC QEN Q7 VDDP VDD VSS column
xcol8 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PREB D8L WEN CLAMP KICKA KICKB KICKC QEN Q8 VDDP VDD VSS column
xcol9 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PREB D9L WEN CLAMP KICKA KICKB KICKC QEN Q9 VDDP VDD VSS column
xcol10 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PREB D10L WEN CLAMP KICKA KICKB KICKC QEN Q10 VDDP VDD VSS column
xcol11 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PREB D11L WEN CLAMP KICKA KICKB KICKC QEN Q11 VDDP VDD VSS column
xcol12 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PREB D12L WEN CLAMP KICKA KICKB KICKC QEN Q12 VDDP VDD VSS column
xcol13 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PREB D13L WEN CLAMP KICKA KICKB KICKC QEN Q13 VDDP VDD VSS column
xcol14 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PREB D14L WEN CLAMP KICKA KICKB KICKC QEN Q14 VDDP VDD VSS column
xcol15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PREB D15L WEN CLAMP KICKA KICKB KICKC QEN Q15 VDDP VDD VSS column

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

* kick straps across 16 columns (15 fF each)
cwire_kicka KICKA VSS 15f
cwire_kickb KICKB VSS 15f
cwire_kickc KICKC VSS 15f
cwire_readyb READYB VSS 26f
cwire_latch LATCH VSS 20f

* pin wires to the latches, the control and the power control
cwire_clk CLK VSS 13f
cwire_ce CE VSS 4f
cwire_we WE VSS 4f
cwire_pd PD VSS 4f
cwire_assist0 ASSIST0 VSS 4f
cwire_assist1 ASSIST1 VSS 4f
cwire_a0 A0 VSS 4f
cwire_a1 A1 VSS 4f
cwire_a2 A2 VSS 4f
cwire_a3 A3 VSS 4f
cwire_d0 D0 VSS 4f
cwire_d1 D1 VSS 4f
cwire_d2 D2 VSS 4f
cwire_d3 D3 VSS 4f
cwire_d4 D4 VSS 4f
cwire_d5 D5 VSS 4f
cwire_d6 D6 VSS 4f
cwire_d7 D7 VSS 4f
cwire_d8 D8 VSS 4f
cwire_d9 D9 VSS 4f
cwire_d10 D10 VSS 4f
cwire_d11 D11 VSS 4f
cwire_d12 D12 VSS 4f
cwire_d13 D13 VSS 4f
cwire_d14 D14 VSS 4f
cwire_d15 D15 VSS 4f

.ends oraassistram
