* RIBFLO macro: leaf blocks, sequencer and the wires between them

.subckt ribflo VDDA VDDD VSS PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 CLK_OUT READY

* BIAS AND REFERENCE
xbias   VDDA VSS PD IREF IOTA RST_N ribflo_bias
xrefnet VDDA VSS PD IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
+       PH1 PH1B PH2 PH2B VP VN ribflo_refnet

* LOOP
xota    VDDA VSS PD IOTA VN VP VCTRL ribflo_ota
xvco    VDDA VSS PD VCTRL CLK ribflo_vco
xphases VDDA VSS PD CLK PH1 PH1B PH2 PH2B ribflo_phases

* OUTPUT
xoutbuf VDDA VSS CLK READY RST_N CLK_OUT ribflo_outbuf

* SEQUENCER
* The input bridge has a single threshold at mid-supply. A band between in_low and in_high
* gives X on the slow edges, and Icarus counts 0-X and X-1 as two posedges.
* READY gets 1 ns edges on the level of vdd, where VDDD sits in the chip.
aseq_in  [CLK RST_N] [clk_d rst_n_d] ribflo_seq_in
aseq     [clk_d rst_n_d] [ready_d] null ribflo_seq_vvp
aseq_out [ready_d] [READY] ribflo_seq_out
.model ribflo_seq_in  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model ribflo_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ribflo_seq.vvp"]
.model ribflo_seq_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* WIRE ESTIMATES
cw_clk   CLK   VSS 12f
cw_ph1   PH1   VSS 10f
cw_ph1b  PH1B  VSS 8f
cw_ph2   PH2   VSS 10f
cw_ph2b  PH2B  VSS 8f
cw_vctrl VCTRL VSS 5f
cw_vn    VN    VSS 8f
cw_vp    VP    VSS 8f
cw_iref  IREF  VSS 5f
cw_iota  IOTA  VSS 5f
cw_rst   RST_N VSS 6f
cw_ready READY VSS 6f

* SEQUENCER INPUT PINS
* The bridges load nothing, so the pins of the routed sequencer (stock flow) are placed here from
* the typical Liberty: CLK drives the clock-tree root sg13g2_buf_4 (A, 3.70 fF) and RST_N the reset
* input sg13g2_buf_1 (A, 2.26 fF), each with 5 fF of route to the sequencer's edge.
cw_seq_clk CLK   VSS 8.7f
cw_seq_rst RST_N VSS 7.3f

.ends ribflo
