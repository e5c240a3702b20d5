* Semkeep64 column: 64 gain cells on one read and one write bitline, precharge and write driver
.include semkeep_cell.sp

* Supplies come first: ngspice-45 renames a node that shares a parameter's name (vdd, vwl)
* once it stands past the 99th node of a subcircuit call, and leaves the block unpowered.
.subckt semkeep64_column VDD VSS PRE_N DQ RBL
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWL16 RWL17 RWL18 RWL19 RWL20 RWL21 RWL22 RWL23 RWL24 RWL25 RWL26 RWL27 RWL28 RWL29 RWL30 RWL31
+ RWL32 RWL33 RWL34 RWL35 RWL36 RWL37 RWL38 RWL39 RWL40 RWL41 RWL42 RWL43 RWL44 RWL45 RWL46 RWL47
+ RWL48 RWL49 RWL50 RWL51 RWL52 RWL53 RWL54 RWL55 RWL56 RWL57 RWL58 RWL59 RWL60 RWL61 RWL62 RWL63
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WWL16 WWL17 WWL18 WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29 WWL30 WWL31
+ WWL32 WWL33 WWL34 WWL35 WWL36 WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45 WWL46 WWL47
+ WWL48 WWL49 WWL50 WWL51 WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61 WWL62 WWL63

* cells
xc0 WBL WWL0 RBL RWL0 VSS semkeep_cell
xc1 WBL WWL1 RBL RWL1 VSS semkeep_cell
xc2 WBL WWL2 RBL RWL2 VSS semkeep_cell
xc3 WBL WWL3 RBL RWL3 VSS semkeep_cell
xc4 WBL WWL4 RBL RWL4 VSS semkeep_cell
xc5 WBL WWL5 RBL RWL5 VSS semkeep_cell
xc6 WBL WWL6 RBL RWL6 VSS semkeep_cell
xc7 WBL WWL7 RBL RWL7 VSS semkeep_cell
xc8 WBL WWL8 RBL RWL8 VSS semkeep_cell
xc9 WBL WWL9 RBL RWL9 VSS semkeep_cell
xc10 WBL WWL10 RBL RWL10 VSS semkeep_cell
xc11 WBL WWL11 RBL RWL11 VSS semkeep_cell
xc12 WBL WWL12 RBL RWL12 VSS semkeep_cell
xc13 WBL WWL13 RBL RWL13 VSS semkeep_cell
xc14 WBL WWL14 RBL RWL14 VSS semkeep_cell
xc15 WBL WWL15 RBL RWL15 VSS semkeep_cell
xc16 WBL WWL16 RBL RWL16 VSS semkeep_cell
xc17 WBL WWL17 RBL RWL17 VSS semkeep_cell
xc18 WBL WWL18 RBL RWL18 VSS semkeep_cell
xc19 WBL WWL19 RBL RWL19 VSS semkeep_cell
xc20 WBL WWL20 RBL RWL20 VSS semkeep_cell
xc21 WBL WWL21 RBL RWL21 VSS semkeep_cell
xc22 WBL WWL22 RBL RWL22 VSS semkeep_cell
xc23 WBL WWL23 RBL RWL23 VSS semkeep_cell
xc24 WBL WWL24 RBL RWL24 VSS semkeep_cell
xc25 WBL WWL25 RBL RWL25 VSS semkeep_cell
xc26 WBL WWL26 RBL RWL26 VSS semkeep_cell
xc27 WBL WWL27 RBL RWL27 VSS semkeep_cell
xc28 WBL WWL28 RBL RWL28 VSS semkeep_cell
xc29 WBL WWL29 RBL RWL29 VSS semkeep_cell
xc30 WBL WWL30 RBL RWL30 VSS semkeep_cell
xc31 WBL WWL31 RBL RWL31 VSS semkeep_cell
xc32 WBL WWL32 RBL RWL32 VSS semkeep_cell
xc33 WBL WWL33 RBL RWL33 VSS semkeep_cell
xc34 WBL WWL34 RBL RWL34 VSS semkeep_cell
xc35 WBL WWL35 RBL RWL35 VSS semkeep_cell
xc36 WBL WWL36 RBL RWL36 VSS semkeep_cell
xc37 WBL WWL37 RBL RWL37 VSS semkeep_cell
xc38 WBL WWL38 RBL RWL38 VSS semkeep_cell
xc39 WBL WWL39 RBL RWL39 VSS semkeep_cell
xc40 WBL WWL40 RBL RWL40 VSS semkeep_cell
xc41 WBL WWL41 RBL RWL41 VSS semkeep_cell
xc42 WBL WWL42 RBL RWL42 VSS semkeep_cell
xc43 WBL WWL43 RBL RWL43 VSS semkeep_cell
xc44 WBL WWL44 RBL RWL44 VSS semkeep_cell
xc45 WBL WWL45 RBL RWL45 VSS semkeep_cell
xc46 WBL WWL46 RBL RWL46 VSS semkeep_cell
xc47 WBL WWL47 RBL RWL47 VSS semkeep_cell
xc48 WBL WWL48 RBL RWL48 VSS semkeep_cell
xc49 WBL WWL49 RBL RWL49 VSS semkeep_cell
xc50 WBL WWL50 RBL RWL50 VSS semkeep_cell
xc51 WBL WWL51 RBL RWL51 VSS semkeep_cell
xc52 WBL WWL52 RBL RWL52 VSS semkeep_cell
xc53 WBL WWL53 RBL RWL53 VSS semkeep_cell
xc54 WBL WWL54 RBL RWL54 VSS semkeep_cell
xc55 WBL WWL55 RBL RWL55 VSS semkeep_cell
xc56 WBL WWL56 RBL RWL56 VSS semkeep_cell
xc57 WBL WWL57 RBL RWL57 VSS semkeep_cell
xc58 WBL WWL58 RBL RWL58 VSS semkeep_cell
xc59 WBL WWL59 RBL RWL59 VSS semkeep_cell
xc60 WBL WWL60 RBL RWL60 VSS semkeep_cell
xc61 WBL WWL61 RBL RWL61 VSS semkeep_cell
xc62 WBL WWL62 RBL RWL62 VSS semkeep_cell
xc63 WBL WWL63 RBL RWL63 VSS semkeep_cell

* wire over 64 cell pitches (about 195 um a line)
* From the drawn 16-row column's extraction: 0.489 fF of RBL and 0.484 fF of WBL wiring a cell, and
* 1.16 and 0.64 fF outside the array. The cells' junctions come from their own devices.
xwrbl RBL VSS cparasitic c=32.5f
xwwbl WBL VSS cparasitic c=31.6f

* precharge
* sizing: lv_pmos fs_hot L=0.13 gm/ID 4, 59 uA/um at 0.87 V, so 3 um restores 0.6 V on 80 fF in
* about 0.3 ns; the 16-row column's 1 um for 25 fF, grown with the line
xmpre RBL PRE_N VDD VDD sg13_lv_pmos w=3u l=0.13u

* write driver, input stage at two kit-inverter loads on DQ
xmwdn1 dq_n DQ VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xmwdp1 dq_n DQ VDD VDD sg13_lv_pmos w=1.2u l=0.13u

* write driver, output stage three times the 16-row column's for 80 fF
xmwdn2 WBL dq_n VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xmwdp2 WBL dq_n VDD VDD sg13_lv_pmos w=3u l=0.13u

.ends semkeep64_column
