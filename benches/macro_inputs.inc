* the macro's inputs from the stimulus sources, each through a kit buffer with its real edges
XBCLK CLK STIM_CLK VDDD 0 sg13g2_buf_2
XBRST RST_N STIM_RST_N VDDD 0 sg13g2_buf_2
XBCEN CEN STIM_CEN VDDD 0 sg13g2_buf_2
XBWEN WEN STIM_WEN VDDD 0 sg13g2_buf_2
XBSLEEP SLEEP STIM_SLEEP VDDD 0 sg13g2_buf_2
XBA0 A0 STIM_A0 VDDD 0 sg13g2_buf_2
XBA1 A1 STIM_A1 VDDD 0 sg13g2_buf_2
XBA2 A2 STIM_A2 VDDD 0 sg13g2_buf_2
XBA3 A3 STIM_A3 VDDD 0 sg13g2_buf_2
XBA4 A4 STIM_A4 VDDD 0 sg13g2_buf_2
XBA5 A5 STIM_A5 VDDD 0 sg13g2_buf_2
XBD0 D0 STIM_D0 VDDD 0 sg13g2_buf_2
XBD1 D1 STIM_D1 VDDD 0 sg13g2_buf_2
XBD2 D2 STIM_D2 VDDD 0 sg13g2_buf_2
XBD3 D3 STIM_D3 VDDD 0 sg13g2_buf_2
