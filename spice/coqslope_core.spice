.subckt coqslope_core IIN VHOLD IREF CLK RST_N PD DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 OVR DRDY VDDA VSSA VDDD VSSD

* ANALOG CHAIN
xbias IREF VCM DUMP NB NC PB PC BHOLD pda pdba VDDA VSSA bias
xfe IIN VHOLD feout pda pdba NB NC PB PC BHOLD VDDA VSSA ocb2
xmirror feout SUM DUMP SIGS SIGS_B pda pdba NB NC PB PC VDDA VSSA mirror4
xrundown SUM DUMP RDS RDS_B NB NC VDDA VSSA rundown
xinteg SUM OUT VCM RST_B pda pdba NB NC PB PC VDDA VSSA integ
xcomp OUT VCM CLKC DEC pda pdba VDDA VSSA strongarm

* WIRE LOADS
cwfeout feout VSSA 50f
cwsum SUM VSSA 30f
cwout OUT VSSA 50f
cwvcm VCM VSSA 100f
cwdump DUMP VSSA 50f

* INPUT CELLS
xpdbuf PD VSSD VSSD VDDD VDDD pda sky130_fd_sc_hd__buf_2
xpdinv pda VSSD VSSD VDDD VDDD pdba sky130_fd_sc_hd__inv_2
xclkbuf CLK VSSD VSSD VDDD VDDD clki sky130_fd_sc_hd__buf_2
xrstbuf RST_N VSSD VSSD VDDD VDDD rsti sky130_fd_sc_hd__buf_1
xdecbuf DEC VSSD VSSD VDDD VDDD deci sky130_fd_sc_hd__buf_1

* CONTROL LOGIC
* The logic answers 0.3 ns after a clock edge and its bridges ramp in 0.1 ns, so the kit cells behind them set the real edges.
aadc [clki rsti pda deci] [clkd rstd pdd decd] bridgein
actrl [clkd rstd pdd decd] [cfd sigd rdd cmpend busyd drdyd ovrd dout7d dout6d dout5d dout4d dout3d dout2d dout1d dout0d] ctrl
adac [cfd sigd rdd cmpend busyd drdyd ovrd dout7d dout6d dout5d dout4d dout3d dout2d dout1d dout0d]
+ [cfl sigl rdl cmpenl busy drdyl ovrl dout7l dout6l dout5l dout4l dout3l dout2l dout1l dout0l] bridgeout
.model bridgein adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1e-12 fall_delay=1e-12)
.model bridgeout dac_bridge(out_low=0 out_high={vddd} t_rise=0.1n t_fall=0.1n)
.model ctrl d_cosim simulation="$ROOT/build/logic/coqslope_ctrl_cosim.so" delay=0.3n

* SWITCH DRIVERS
xrstinv cfl VSSD VSSD VDDD VDDD RST_B sky130_fd_sc_hd__inv_2
xsiginv sigl VSSD VSSD VDDD VDDD SIGS_B sky130_fd_sc_hd__inv_2
xsigbuf SIGS_B VSSD VSSD VDDD VDDD SIGS sky130_fd_sc_hd__inv_2
xrdinv rdl VSSD VSSD VDDD VDDD RDS_B sky130_fd_sc_hd__inv_2
xrdbuf RDS_B VSSD VSSD VDDD VDDD RDS sky130_fd_sc_hd__inv_2

* COMPARATOR CLOCK
* CLKC = !CLK & cmp_en; cmp_en moves only on rising edges, so the gate cannot glitch.
xcmpinv cmpenl VSSD VSSD VDDD VDDD cmpenb sky130_fd_sc_hd__inv_1
xclkgate clki cmpenb VSSD VSSD VDDD VDDD CLKC sky130_fd_sc_hd__nor2_2

* OUTPUT CELLS
xdrdybuf drdyl VSSD VSSD VDDD VDDD DRDY sky130_fd_sc_hd__buf_2
xovrbuf ovrl VSSD VSSD VDDD VDDD OVR sky130_fd_sc_hd__buf_2
xdout7 dout7l VSSD VSSD VDDD VDDD DOUT7 sky130_fd_sc_hd__buf_2
xdout6 dout6l VSSD VSSD VDDD VDDD DOUT6 sky130_fd_sc_hd__buf_2
xdout5 dout5l VSSD VSSD VDDD VDDD DOUT5 sky130_fd_sc_hd__buf_2
xdout4 dout4l VSSD VSSD VDDD VDDD DOUT4 sky130_fd_sc_hd__buf_2
xdout3 dout3l VSSD VSSD VDDD VDDD DOUT3 sky130_fd_sc_hd__buf_2
xdout2 dout2l VSSD VSSD VDDD VDDD DOUT2 sky130_fd_sc_hd__buf_2
xdout1 dout1l VSSD VSSD VDDD VDDD DOUT1 sky130_fd_sc_hd__buf_2
xdout0 dout0l VSSD VSSD VDDD VDDD DOUT0 sky130_fd_sc_hd__buf_2
.ends coqslope_core
