* Semkeep two-transistor gain cell
.subckt semkeep_cell WBL WWL RBL RWL VSS

* write device, long enough to leak about 1 pA at ff_hot (sizing: leakage ff_hot hv_nmos W=0.3 L=0.6)
xmw WBL WWL SN VSS sg13_hv_nmos w=0.3u l=0.6u

* read device, over 20 uA with SN after a real write at ss_cold (sizing: mr_width ss_cold W=0.5, 58 uA/um at 0.8 V)
xmr RBL SN RWL VSS sg13_lv_nmos w=0.5u l=0.13u

* storage capacitor, bottom plate on SN, about 4 fF so a read couples SN down by under 0.25 of its swing
xcs VSS SN cap_cmim w=1.6u l=1.6u

.ends semkeep_cell
