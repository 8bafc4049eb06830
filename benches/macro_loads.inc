* Q as the next stage sees it: one kit buffer and 10 fF a bit, and a buffer on BUSY
XLQ0 LQ0 Q0 VDDD 0 sg13g2_buf_1
XLQ1 LQ1 Q1 VDDD 0 sg13g2_buf_1
XLQ2 LQ2 Q2 VDDD 0 sg13g2_buf_1
XLQ3 LQ3 Q3 VDDD 0 sg13g2_buf_1
XLBUSY LBUSY BUSY VDDD 0 sg13g2_buf_1
CQ0 Q0 0 10f
CQ1 Q1 0 10f
CQ2 Q2 0 10f
CQ3 Q3 0 10f
