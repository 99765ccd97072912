* kavcol logic interface

* The co-simulated logic is the model kavcol_logic, which the deck defines because its
* path depends on the run. Logic outputs reach the channel through kit buffers on the
* digital supply, and Q comes back through a bridge.
* Bridges switch at half the supply, with explicit 100 ps delays and 1 ns edges.
* CLK is a digital node that a bench drives from kavcol_clock, because it reaches only
* the co-simulated logic. An analog clock's edges cost about 60 % of a calibration run
* in breakpoints. The clock rises 1 ns past every 100 ns, so a reset released at
* 1.05 us falls midway between rising edges.
.model kavcol_clock d_osc cntl_array=[0 1] freq_array=[10e6 10e6] duty_cycle=0.5
+ init_phase=176.4 rise_delay=100p fall_delay=100p
.model kavcol_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model kavcol_dac_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=1n t_fall=1n

.subckt kavcol_logic_io VDDD VSS CLK RSTN Q
+ D0 D1 D2 D3 D4 D5 HALF CAL CMPCLK RST SHR SHS TX READY

* analog to logic
abridge_in [RSTN Q] [rstn_d q_d] kavcol_adc
alogic [CLK rstn_d q_d]
+ [d5_d d4_d d3_d d2_d d1_d d0_d half_d cal_d cmpclk_d rst_d shr_d shs_d tx_d ready_d] kavcol_logic

* logic to kit buffers
abridge_out [d5_d d4_d d3_d d2_d d1_d d0_d half_d cal_d cmpclk_d rst_d shr_d shs_d tx_d ready_d]
+ [d5_a d4_a d3_a d2_a d1_a d0_a half_a cal_a cmpclk_a rst_a shr_a shs_a tx_a ready_a]
+ kavcol_dac_bridge
xbuf_d5 d5_a VSS VSS VDDD VDDD D5 sky130_fd_sc_hd__buf_2
xbuf_d4 d4_a VSS VSS VDDD VDDD D4 sky130_fd_sc_hd__buf_2
xbuf_d3 d3_a VSS VSS VDDD VDDD D3 sky130_fd_sc_hd__buf_2
xbuf_d2 d2_a VSS VSS VDDD VDDD D2 sky130_fd_sc_hd__buf_2
xbuf_d1 d1_a VSS VSS VDDD VDDD D1 sky130_fd_sc_hd__buf_2
xbuf_d0 d0_a VSS VSS VDDD VDDD D0 sky130_fd_sc_hd__buf_2
xbuf_half half_a VSS VSS VDDD VDDD HALF sky130_fd_sc_hd__buf_2
xbuf_cal cal_a VSS VSS VDDD VDDD CAL sky130_fd_sc_hd__buf_2
xbuf_cmpclk cmpclk_a VSS VSS VDDD VDDD CMPCLK sky130_fd_sc_hd__buf_2
xbuf_rst rst_a VSS VSS VDDD VDDD RST sky130_fd_sc_hd__buf_2
xbuf_shr shr_a VSS VSS VDDD VDDD SHR sky130_fd_sc_hd__buf_2
xbuf_shs shs_a VSS VSS VDDD VDDD SHS sky130_fd_sc_hd__buf_2
xbuf_tx tx_a VSS VSS VDDD VDDD TX sky130_fd_sc_hd__buf_2
xbuf_ready ready_a VSS VSS VDDD VDDD READY sky130_fd_sc_hd__buf_2

.ends
