* ==============================================================================
* q_load_flop.inc : Q loads, sg13g2_dfrbp_1 D inputs and 10 fF each
* ==============================================================================

XFQ0  qf0  qfn0  clk q0  vio vio 0 sg13g2_dfrbp_1
XCWQ0  q0  0 cparasitic c=10f
XFQ1  qf1  qfn1  clk q1  vio vio 0 sg13g2_dfrbp_1
XCWQ1  q1  0 cparasitic c=10f
XFQ2  qf2  qfn2  clk q2  vio vio 0 sg13g2_dfrbp_1
XCWQ2  q2  0 cparasitic c=10f
XFQ3  qf3  qfn3  clk q3  vio vio 0 sg13g2_dfrbp_1
XCWQ3  q3  0 cparasitic c=10f
XFQ4  qf4  qfn4  clk q4  vio vio 0 sg13g2_dfrbp_1
XCWQ4  q4  0 cparasitic c=10f
XFQ5  qf5  qfn5  clk q5  vio vio 0 sg13g2_dfrbp_1
XCWQ5  q5  0 cparasitic c=10f
XFQ6  qf6  qfn6  clk q6  vio vio 0 sg13g2_dfrbp_1
XCWQ6  q6  0 cparasitic c=10f
XFQ7  qf7  qfn7  clk q7  vio vio 0 sg13g2_dfrbp_1
XCWQ7  q7  0 cparasitic c=10f
XFQ8  qf8  qfn8  clk q8  vio vio 0 sg13g2_dfrbp_1
XCWQ8  q8  0 cparasitic c=10f
XFQ9  qf9  qfn9  clk q9  vio vio 0 sg13g2_dfrbp_1
XCWQ9  q9  0 cparasitic c=10f
XFQ10 qf10 qfn10 clk q10 vio vio 0 sg13g2_dfrbp_1
XCWQ10 q10 0 cparasitic c=10f
XFQ11 qf11 qfn11 clk q11 vio vio 0 sg13g2_dfrbp_1
XCWQ11 q11 0 cparasitic c=10f
XFQ12 qf12 qfn12 clk q12 vio vio 0 sg13g2_dfrbp_1
XCWQ12 q12 0 cparasitic c=10f
XFQ13 qf13 qfn13 clk q13 vio vio 0 sg13g2_dfrbp_1
XCWQ13 q13 0 cparasitic c=10f
XFQ14 qf14 qfn14 clk q14 vio vio 0 sg13g2_dfrbp_1
XCWQ14 q14 0 cparasitic c=10f
XFQ15 qf15 qfn15 clk q15 vio vio 0 sg13g2_dfrbp_1
XCWQ15 q15 0 cparasitic c=10f
