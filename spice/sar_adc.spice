* sar_adc: 10-bit two-speed SAR ADC macro

.subckt sar_adc VDD VSS VREF VCM VINP VINN CLK RST_N SLOW PD
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VALID
xcore VDD VDD VDD VDD VDD VSS VREF VCM VINP VINN CLK RST_N SLOW PD
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VALID sar_adc_core
.ends sar_adc

* The blocks' supplies are kept apart up to the macro's VDD pin, so that a bench
* can measure the power of each block.
.subckt sar_adc_core VDD_SAMPLE VDD_DAC_P VDD_DAC_N VDD_COMPARE VDD_LOGIC
+ VSS VREF VCM VINP VINN CLK RST_N SLOW PD
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VALID

* SAMPLERS
* Each dummy faces the opposite input, so its leakage mirrors the other side's switch.
xsample_p VDD_SAMPLE VSS track VINP VINN top_p bootstrap_switch
xsample_n VDD_SAMPLE VSS track VINN VINP top_n bootstrap_switch

* DAC HALVES
* The N half takes the P half's ground request as its VREF request and the reverse.
* Its group 0 never moves, so the last step is one unit on the P side (1 LSB).
xdac_p VDD_DAC_P VSS VREF VCM top_p
+ up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cdac_side
xdac_n VDD_DAC_N VSS VREF VCM top_n
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 VSS
+ up8 up7 up6 up5 up4 up3 up2 up1 VSS cdac_side

* COMPARATOR
xcompare VDD_COMPARE VSS cmp_clk top_p top_n cmp_p cmp_n comparator

* LOGIC
* Each view of the logic brings its own input buffers.
xlogic CLK RST_N SLOW PD cmp_p track cmp_clk
+ up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VALID VDD_LOGIC VSS sar_logic

* DECOUPLING
xdecap VSS VREF VCM ref_decap

* WIRE LOADS
* Estimates for the floorplan of two 256-unit arrays side by side with the comparator between them.
* Each top plate reaches the comparator and its sampler over about 70 um of TopMetal1, which is
* 6 fF at the kit's 5.6 aF/um2 and 37 aF/um to substrate; 10 fF allows for the landing below.
xwire_top_p top_p VSS cparasitic c=10f
xwire_top_n top_n VSS cparasitic c=10f
xwire_track track VSS cparasitic c=30f
xwire_cmp_clk cmp_clk VSS cparasitic c=10f
xwire_cmp_p cmp_p VSS cparasitic c=5f
xwire_cmp_n cmp_n VSS cparasitic c=5f
xwire_up8 up8 VSS cparasitic c=12f
xwire_up7 up7 VSS cparasitic c=12f
xwire_up6 up6 VSS cparasitic c=12f
xwire_up5 up5 VSS cparasitic c=12f
xwire_up4 up4 VSS cparasitic c=12f
xwire_up3 up3 VSS cparasitic c=12f
xwire_up2 up2 VSS cparasitic c=12f
xwire_up1 up1 VSS cparasitic c=12f
xwire_up0 up0 VSS cparasitic c=6f
xwire_dn8 dn8 VSS cparasitic c=12f
xwire_dn7 dn7 VSS cparasitic c=12f
xwire_dn6 dn6 VSS cparasitic c=12f
xwire_dn5 dn5 VSS cparasitic c=12f
xwire_dn4 dn4 VSS cparasitic c=12f
xwire_dn3 dn3 VSS cparasitic c=12f
xwire_dn2 dn2 VSS cparasitic c=12f
xwire_dn1 dn1 VSS cparasitic c=12f
xwire_dn0 dn0 VSS cparasitic c=6f
.ends sar_adc_core
