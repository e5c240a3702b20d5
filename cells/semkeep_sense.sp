* semkeep_sense: StrongARM read latch, NAND hold latch and output buffer

.subckt semkeep_sense RBL VREF SAE Q VDD VSS

* NMOS input pair, because RBL and VREF sit within 0.6 V of VDD where a PMOS pair has no VSG
xmin_rbl di_l RBL tail VSS sg13_lv_nmos w=4u l=0.5u  $ sizing: lv_nmos tt L=0.5 gm/ID 7, 22 uA/um, 2 um2 for offset
xmin_ref di_r VREF tail VSS sg13_lv_nmos w=4u l=0.5u $ sizing: lv_nmos tt L=0.5 gm/ID 7, 22 uA/um, 2 um2 for offset

* tail switch
xmtail tail SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u   $ sizing: lv_nmos tt L=0.13 gm/ID 4, 159 uA/um, narrow so the pair runs nearer gm/ID 7

* cross-coupled pair
xmxn_l out_l out_r di_l VSS sg13_lv_nmos w=4u l=0.5u   $ 2 um2, its offset reaches the input almost unscaled
xmxn_r out_r out_l di_r VSS sg13_lv_nmos w=4u l=0.5u   $ 2 um2
xmxp_l out_l out_r VDD VDD sg13_lv_pmos w=2.4u l=0.25u $ 0.6 um2
xmxp_r out_r out_l VDD VDD sg13_lv_pmos w=2.4u l=0.25u $ 0.6 um2

* precharge while SAE is low; minimum width so they add little load to the latch nodes, and the
* pattern bench at 200 MHz, with a read every cycle, shows them resetting the latch between reads
xmpre_ol out_l SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmpre_or out_r SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmpre_dl di_l SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xmpre_dr di_r SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* isolation inverters
* The NAND inputs load the latch nodes differently in each held state, which read as a
* data-dependent offset of several mV at ff_hot, so two inverters keep that load equal.
* The first pair is small (0.6/0.4 um) to load the latch nodes lightly and alike; the second
* (1/1 um) drives a NAND latch input.
xmbl_p1 out_lb out_l VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmbl_n1 out_lb out_l VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xmbr_p1 out_rb out_r VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xmbr_n1 out_rb out_r VSS VSS sg13_lv_nmos w=0.4u l=0.13u
xmbl_p2 reset_n out_lb VDD VDD sg13_lv_pmos w=1u l=0.13u
xmbl_n2 reset_n out_lb VSS VSS sg13_lv_nmos w=1u l=0.13u
xmbr_p2 set_n out_rb VDD VDD sg13_lv_pmos w=1u l=0.13u
xmbr_n2 set_n out_rb VSS VSS sg13_lv_nmos w=1u l=0.13u

* NAND hold latch; 1 um devices, which only hold Q through the cycle and flip once per read
xmla_p1 set set_n VDD VDD sg13_lv_pmos w=1u l=0.13u
xmla_p2 set hold VDD VDD sg13_lv_pmos w=1u l=0.13u
xmla_n1 set hold la_s VSS sg13_lv_nmos w=1u l=0.13u
xmla_n2 la_s set_n VSS VSS sg13_lv_nmos w=1u l=0.13u
xmlb_p1 hold reset_n VDD VDD sg13_lv_pmos w=1u l=0.13u
xmlb_p2 hold set VDD VDD sg13_lv_pmos w=1u l=0.13u
xmlb_n1 hold set lb_s VSS sg13_lv_nmos w=1u l=0.13u
xmlb_n2 lb_s reset_n VSS VSS sg13_lv_nmos w=1u l=0.13u

* output buffer; PMOS twice the NMOS for similar edges, sized for the kit inverter and 10 fF wire
* that the macro benches put on Q
xmq_p Q hold VDD VDD sg13_lv_pmos w=3u l=0.13u
xmq_n Q hold VSS VSS sg13_lv_nmos w=1.5u l=0.13u

.ends semkeep_sense
