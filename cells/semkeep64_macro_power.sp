* Semkeep64 bank with a supply port for each group of blocks: row decoder and wordlines, columns
* (precharge and write drivers), latches, control, replica
* Written by cells/make_macro.py; edit the script, not this file.

.subckt semkeep64_macro_power CLK RE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12
+ D13 D14 D15 VREF Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD_DEC VDD_COL VDD_SA
+ VDD_CTL VDD_REP VWL VSS

* control, row decoder and replica, every port on the net of its own name
xctrl CLK RE WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 DET PRE_N
+ SAE DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 AQ0 AQ1 AQ2 AQ3 AQ4 AQ5
+ AQ0_N AQ1_N AQ2_N AQ3_N AQ4_N AQ5_N RDEN RDENR WREN VDD_CTL VSS semkeep64_ctrl
xrowdec VDD_DEC VWL VSS AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 AQ0_N AQ1_N AQ2_N AQ3_N AQ4_N AQ5_N RDEN WREN RWL0
+ RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWL16 RWL17 RWL18
+ RWL19 RWL20 RWL21 RWL22 RWL23 RWL24 RWL25 RWL26 RWL27 RWL28 RWL29 RWL30 RWL31 RWL32 RWL33 RWL34
+ RWL35 RWL36 RWL37 RWL38 RWL39 RWL40 RWL41 RWL42 RWL43 RWL44 RWL45 RWL46 RWL47 RWL48 RWL49 RWL50
+ RWL51 RWL52 RWL53 RWL54 RWL55 RWL56 RWL57 RWL58 RWL59 RWL60 RWL61 RWL62 RWL63 WWL0 WWL1 WWL2 WWL3
+ WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWL16 WWL17 WWL18 WWL19 WWL20
+ WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29 WWL30 WWL31 WWL32 WWL33 WWL34 WWL35 WWL36
+ WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45 WWL46 WWL47 WWL48 WWL49 WWL50 WWL51 WWL52
+ WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61 WWL62 WWL63 semkeep64_rowdec
xreplica RDENR PRE_N DET VDD_REP VSS semkeep64_replica

* columns and latches
xcol0 VDD_COL VSS PRE_N DQ0 RBL0 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12
+ RWL13 RWL14 RWL15 RWL16 RWL17 RWL18 RWL19 RWL20 RWL21 RWL22 RWL23 RWL24 RWL25 RWL26 RWL27 RWL28
+ RWL29 RWL30 RWL31 RWL32 RWL33 RWL34 RWL35 RWL36 RWL37 RWL38 RWL39 RWL40 RWL41 RWL42 RWL43 RWL44
+ RWL45 RWL46 RWL47 RWL48 RWL49 RWL50 RWL51 RWL52 RWL53 RWL54 RWL55 RWL56 RWL57 RWL58 RWL59 RWL60
+ RWL61 RWL62 RWL63 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14
+ WWL15 WWL16 WWL17 WWL18 WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29 WWL30
+ WWL31 WWL32 WWL33 WWL34 WWL35 WWL36 WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45 WWL46
+ WWL47 WWL48 WWL49 WWL50 WWL51 WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61 WWL62
+ WWL63 semkeep64_column
xsa0 RBL0 VREF SAE Q0 VDD_SA VSS semkeep_sense
xcol1 VDD_COL VSS PRE_N DQ1 RBL1 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12
+ RWL13 RWL14 RWL15 RWL16 RWL17 RWL18 RWL19 RWL20 RWL21 RWL22 RWL23 RWL24 RWL25 RWL26 RWL27 RWL28
+ RWL29 RWL30 RWL31 RWL32 RWL33 RWL34 RWL35 RWL36 RWL37 RWL38 RWL39 RWL40 RWL41 RWL42 RWL43 RWL44
+ RWL45 RWL46 RWL47 RWL48 RWL49 RWL50 RWL51 RWL52 RWL53 RWL54 RWL55 RWL56 RWL57 RWL58 RWL59 RWL60
+ RWL61 RWL62 RWL63 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14
+ WWL15 WWL16 WWL17 WWL18 WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29 WWL30
+ WWL31 WWL32 WWL33 WWL34 WWL35 WWL36 WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45 WWL46
+ WWL47 WWL48 WWL49 WWL50 WWL51 WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61 WWL62
+ WWL63 semkeep64_column
xsa1 RBL1 VREF SAE Q1 VDD_SA VSS semkeep_sense
xcol2 VDD_COL VSS PRE_N DQ2 RBL2 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12
+ RWL13 RWL14 RWL15 RWL16 RWL17 RWL18 RWL19 RWL20 RWL21 RWL22 RWL23 RWL24 RWL25 RWL26 RWL27 RWL28
+ RWL29 RWL30 RWL31 RWL32 RWL33 RWL34 RWL35 RWL36 RWL37 RWL38 RWL39 RWL40 RWL41 RWL42 RWL43 RWL44
+ RWL45 RWL46 RWL47 RWL48 RWL49 RWL50 RWL51 RWL52 RWL53 RWL54 RWL55 RWL56 RWL57 RWL58 RWL59 RWL60
+ RWL61 RWL62 RWL63 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14
+ WWL15 WWL16 WWL17 WWL18 WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29 WWL30
+ WWL31 WWL32 WWL33 WWL34 WWL35 WWL36 WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45 WWL46
+ WWL47 WWL48 WWL49 WWL50 WWL51 WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61 WWL62
+ WWL63 semkeep64_column
xsa2 RBL2 VREF SAE Q2 VDD_SA VSS semkeep_sense
xcol3 VDD_COL VSS PRE_N DQ3 RBL3 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12
+ RWL13 RWL14 RWL15 RWL16 RWL17 RWL18 RWL19 RWL20 RWL21 RWL22 RWL23 RWL24 RWL25 RWL26 RWL27 RWL28
+ RWL29 RWL30 RWL31 RWL32 RWL33 RWL34 RWL35 RWL36 RWL37 RWL38 RWL39 RWL40 RWL41 RWL42 RWL43 RWL44
+ RWL45 RWL46 RWL47 RWL48 RWL49 RWL50 RWL51 RWL52 RWL53 RWL54 RWL55 RWL56 RWL57 RWL58 RWL59 RWL60
+ RWL61 RWL62 RWL63 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14
+ WWL15 WWL16 WWL17 WWL18 WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29 WWL30
+ WWL31 WWL32 WWL33 WWL34 WWL35 WWL36 WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45 WWL46
+ WWL47 WWL48 WWL49 WWL50 WWL51 WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61 WWL62
+ WWL63 semkeep64_column
xsa3 RBL3 VREF SAE Q3 VDD_SA VSS semkeep_sense
xcol4 VDD_COL VSS PRE_N DQ4 RBL4 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12
+ RWL13 RWL14 RWL15 RWL16 RWL17 RWL18 RWL19 RWL20 RWL21 RWL22 RWL23 RWL24 RWL25 RWL26 RWL27 RWL28
+ RWL29 RWL30 RWL31 RWL32 RWL33 RWL34 RWL35 RWL36 RWL37 RWL38 RWL39 RWL40 RWL41 RWL42 RWL43 RWL44
+ RWL45 RWL46 RWL47 RWL48 RWL49 RWL50 RWL51 RWL52 RWL53 RWL54 RWL55 RWL56 RWL57 RWL58 RWL59 RWL60
+ RWL61 RWL62 RWL63 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14
+ WWL15 WWL16 WWL17 WWL18 WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29 WWL30
+ WWL31 WWL32 WWL33 WWL34 WWL35 WWL36 WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45 WWL46
+ WWL47 WWL48 WWL49 WWL50 WWL51 WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61 WWL62
+ WWL63 semkeep64_column
xsa4 RBL4 VREF SAE Q4 VDD_SA VSS semkeep_sense
xcol5 VDD_COL VSS PRE_N DQ5 RBL5 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12
+ RWL13 RWL14 RWL15 RWL16 RWL17 RWL18 RWL19 RWL20 RWL21 RWL22 RWL23 RWL24 RWL25 RWL26 RWL27 RWL28
+ RWL29 RWL30 RWL31 RWL32 RWL33 RWL34 RWL35 RWL36 RWL37 RWL38 RWL39 RWL40 RWL41 RWL42 RWL43 RWL44
+ RWL45 RWL46 RWL47 RWL48 RWL49 RWL50 RWL51 RWL52 RWL53 RWL54 RWL55 RWL56 RWL57 RWL58 RWL59 RWL60
+ RWL61 RWL62 RWL63 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14
+ WWL15 WWL16 WWL17 WWL18 WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29 WWL30
+ WWL31 WWL32 WWL33 WWL34 WWL35 WWL36 WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45 WWL46
+ WWL47 WWL48 WWL49 WWL50 WWL51 WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61 WWL62
+ WWL63 semkeep64_column
xsa5 RBL5 VREF SAE Q5 VDD_SA VSS semkeep_sense
xcol6 VDD_COL VSS PRE_N DQ6 RBL6 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12
+ RWL13 RWL14 RWL15 RWL16 RWL17 RWL18 RWL19 RWL20 RWL21 RWL22 RWL23 RWL24 RWL25 RWL26 RWL27 RWL28
+ RWL29 RWL30 RWL31 RWL32 RWL33 RWL34 RWL35 RWL36 RWL37 RWL38 RWL39 RWL40 RWL41 RWL42 RWL43 RWL44
+ RWL45 RWL46 RWL47 RWL48 RWL49 RWL50 RWL51 RWL52 RWL53 RWL54 RWL55 RWL56 RWL57 RWL58 RWL59 RWL60
+ RWL61 RWL62 RWL63 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14
+ WWL15 WWL16 WWL17 WWL18 WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29 WWL30
+ WWL31 WWL32 WWL33 WWL34 WWL35 WWL36 WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45 WWL46
+ WWL47 WWL48 WWL49 WWL50 WWL51 WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61 WWL62
+ WWL63 semkeep64_column
xsa6 RBL6 VREF SAE Q6 VDD_SA VSS semkeep_sense
xcol7 VDD_COL VSS PRE_N DQ7 RBL7 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12
+ RWL13 RWL14 RWL15 RWL16 RWL17 RWL18 RWL19 RWL20 RWL21 RWL22 RWL23 RWL24 RWL25 RWL26 RWL27 RWL28
+ RWL29 RWL30 RWL31 RWL32 RWL33 RWL34 RWL35 RWL36 RWL37 RWL38 RWL39 RWL40 RWL41 RWL42 RWL43 RWL44
+ RWL45 RWL46 RWL47 RWL48 RWL49 RWL50 RWL51 RWL52 RWL53 RWL54 RWL55 RWL56 RWL57 RWL58 RWL59 RWL60
+ RWL61 RWL62 RWL63 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14
+ WWL15 WWL16 WWL17 WWL18 WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29 WWL30
+ WWL31 WWL32 WWL33 WWL34 WWL35 WWL36 WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45 WWL46
+ WWL47 WWL48 WWL49 WWL50 WWL51 WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61 WWL62
+ WWL63 semkeep64_column
xsa7 RBL7 VREF SAE Q7 VDD_SA VSS semkeep_sense
xcol8 VDD_COL VSS PRE_N DQ8 RBL8 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12
+ RWL13 RWL14 RWL15 RWL16 RWL17 RWL18 RWL19 RWL20 RWL21 RWL22 RWL23 RWL24 RWL25 RWL26 RWL27 RWL28
+ RWL29 RWL30 RWL31 RWL32 RWL33 RWL34 RWL35 RWL36 RWL37 RWL38 RWL39 RWL40 RWL41 RWL42 RWL43 RWL44
+ RWL45 RWL46 RWL47 RWL48 RWL49 RWL50 RWL51 RWL52 RWL53 RWL54 RWL55 RWL56 RWL57 RWL58 RWL59 RWL60
+ RWL61 RWL62 RWL63 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14
+ WWL15 WWL16 WWL17 WWL18 WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29 WWL30
+ WWL31 WWL32 WWL33 WWL34 WWL35 WWL36 WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45 WWL46
+ WWL47 WWL48 WWL49 WWL50 WWL51 WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61 WWL62
+ WWL63 semkeep64_column
xsa8 RBL8 VREF SAE Q8 VDD_SA VSS semkeep_sense
xcol9 VDD_COL VSS PRE_N DQ9 RBL9 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12
+ RWL13 RWL14 RWL15 RWL16 RWL17 RWL18 RWL19 RWL20 RWL21 RWL22 RWL23 RWL24 RWL25 RWL26 RWL27 RWL28
+ RWL29 RWL30 RWL31 RWL32 RWL33 RWL34 RWL35 RWL36 RWL37 RWL38 RWL39 RWL40 RWL41 RWL42 RWL43 RWL44
+ RWL45 RWL46 RWL47 RWL48 RWL49 RWL50 RWL51 RWL52 RWL53 RWL54 RWL55 RWL56 RWL57 RWL58 RWL59 RWL60
+ RWL61 RWL62 RWL63 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14
+ WWL15 WWL16 WWL17 WWL18 WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29 WWL30
+ WWL31 WWL32 WWL33 WWL34 WWL35 WWL36 WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45 WWL46
+ WWL47 WWL48 WWL49 WWL50 WWL51 WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61 WWL62
+ WWL63 semkeep64_column
xsa9 RBL9 VREF SAE Q9 VDD_SA VSS semkeep_sense
xcol10 VDD_COL VSS PRE_N DQ10 RBL10 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11
+ RWL12 RWL13 RWL14 RWL15 RWL16 RWL17 RWL18 RWL19 RWL20 RWL21 RWL22 RWL23 RWL24 RWL25 RWL26 RWL27
+ RWL28 RWL29 RWL30 RWL31 RWL32 RWL33 RWL34 RWL35 RWL36 RWL37 RWL38 RWL39 RWL40 RWL41 RWL42 RWL43
+ RWL44 RWL45 RWL46 RWL47 RWL48 RWL49 RWL50 RWL51 RWL52 RWL53 RWL54 RWL55 RWL56 RWL57 RWL58 RWL59
+ RWL60 RWL61 RWL62 RWL63 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13
+ WWL14 WWL15 WWL16 WWL17 WWL18 WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29
+ WWL30 WWL31 WWL32 WWL33 WWL34 WWL35 WWL36 WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45
+ WWL46 WWL47 WWL48 WWL49 WWL50 WWL51 WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61
+ WWL62 WWL63 semkeep64_column
xsa10 RBL10 VREF SAE Q10 VDD_SA VSS semkeep_sense
xcol11 VDD_COL VSS PRE_N DQ11 RBL11 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11
+ RWL12 RWL13 RWL14 RWL15 RWL16 RWL17 RWL18 RWL19 RWL20 RWL21 RWL22 RWL23 RWL24 RWL25 RWL26 RWL27
+ RWL28 RWL29 RWL30 RWL31 RWL32 RWL33 RWL34 RWL35 RWL36 RWL37 RWL38 RWL39 RWL40 RWL41 RWL42 RWL43
+ RWL44 RWL45 RWL46 RWL47 RWL48 RWL49 RWL50 RWL51 RWL52 RWL53 RWL54 RWL55 RWL56 RWL57 RWL58 RWL59
+ RWL60 RWL61 RWL62 RWL63 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13
+ WWL14 WWL15 WWL16 WWL17 WWL18 WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29
+ WWL30 WWL31 WWL32 WWL33 WWL34 WWL35 WWL36 WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45
+ WWL46 WWL47 WWL48 WWL49 WWL50 WWL51 WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61
+ WWL62 WWL63 semkeep64_column
xsa11 RBL11 VREF SAE Q11 VDD_SA VSS semkeep_sense
xcol12 VDD_COL VSS PRE_N DQ12 RBL12 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11
+ RWL12 RWL13 RWL14 RWL15 RWL16 RWL17 RWL18 RWL19 RWL20 RWL21 RWL22 RWL23 RWL24 RWL25 RWL26 RWL27
+ RWL28 RWL29 RWL30 RWL31 RWL32 RWL33 RWL34 RWL35 RWL36 RWL37 RWL38 RWL39 RWL40 RWL41 RWL42 RWL43
+ RWL44 RWL45 RWL46 RWL47 RWL48 RWL49 RWL50 RWL51 RWL52 RWL53 RWL54 RWL55 RWL56 RWL57 RWL58 RWL59
+ RWL60 RWL61 RWL62 RWL63 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13
+ WWL14 WWL15 WWL16 WWL17 WWL18 WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29
+ WWL30 WWL31 WWL32 WWL33 WWL34 WWL35 WWL36 WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45
+ WWL46 WWL47 WWL48 WWL49 WWL50 WWL51 WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61
+ WWL62 WWL63 semkeep64_column
xsa12 RBL12 VREF SAE Q12 VDD_SA VSS semkeep_sense
xcol13 VDD_COL VSS PRE_N DQ13 RBL13 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11
+ RWL12 RWL13 RWL14 RWL15 RWL16 RWL17 RWL18 RWL19 RWL20 RWL21 RWL22 RWL23 RWL24 RWL25 RWL26 RWL27
+ RWL28 RWL29 RWL30 RWL31 RWL32 RWL33 RWL34 RWL35 RWL36 RWL37 RWL38 RWL39 RWL40 RWL41 RWL42 RWL43
+ RWL44 RWL45 RWL46 RWL47 RWL48 RWL49 RWL50 RWL51 RWL52 RWL53 RWL54 RWL55 RWL56 RWL57 RWL58 RWL59
+ RWL60 RWL61 RWL62 RWL63 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13
+ WWL14 WWL15 WWL16 WWL17 WWL18 WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29
+ WWL30 WWL31 WWL32 WWL33 WWL34 WWL35 WWL36 WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45
+ WWL46 WWL47 WWL48 WWL49 WWL50 WWL51 WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61
+ WWL62 WWL63 semkeep64_column
xsa13 RBL13 VREF SAE Q13 VDD_SA VSS semkeep_sense
xcol14 VDD_COL VSS PRE_N DQ14 RBL14 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11
+ RWL12 RWL13 RWL14 RWL15 RWL16 RWL17 RWL18 RWL19 RWL20 RWL21 RWL22 RWL23 RWL24 RWL25 RWL26 RWL27
+ RWL28 RWL29 RWL30 RWL31 RWL32 RWL33 RWL34 RWL35 RWL36 RWL37 RWL38 RWL39 RWL40 RWL41 RWL42 RWL43
+ RWL44 RWL45 RWL46 RWL47 RWL48 RWL49 RWL50 RWL51 RWL52 RWL53 RWL54 RWL55 RWL56 RWL57 RWL58 RWL59
+ RWL60 RWL61 RWL62 RWL63 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13
+ WWL14 WWL15 WWL16 WWL17 WWL18 WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29
+ WWL30 WWL31 WWL32 WWL33 WWL34 WWL35 WWL36 WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45
+ WWL46 WWL47 WWL48 WWL49 WWL50 WWL51 WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61
+ WWL62 WWL63 semkeep64_column
xsa14 RBL14 VREF SAE Q14 VDD_SA VSS semkeep_sense
xcol15 VDD_COL VSS PRE_N DQ15 RBL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11
+ RWL12 RWL13 RWL14 RWL15 RWL16 RWL17 RWL18 RWL19 RWL20 RWL21 RWL22 RWL23 RWL24 RWL25 RWL26 RWL27
+ RWL28 RWL29 RWL30 RWL31 RWL32 RWL33 RWL34 RWL35 RWL36 RWL37 RWL38 RWL39 RWL40 RWL41 RWL42 RWL43
+ RWL44 RWL45 RWL46 RWL47 RWL48 RWL49 RWL50 RWL51 RWL52 RWL53 RWL54 RWL55 RWL56 RWL57 RWL58 RWL59
+ RWL60 RWL61 RWL62 RWL63 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13
+ WWL14 WWL15 WWL16 WWL17 WWL18 WWL19 WWL20 WWL21 WWL22 WWL23 WWL24 WWL25 WWL26 WWL27 WWL28 WWL29
+ WWL30 WWL31 WWL32 WWL33 WWL34 WWL35 WWL36 WWL37 WWL38 WWL39 WWL40 WWL41 WWL42 WWL43 WWL44 WWL45
+ WWL46 WWL47 WWL48 WWL49 WWL50 WWL51 WWL52 WWL53 WWL54 WWL55 WWL56 WWL57 WWL58 WWL59 WWL60 WWL61
+ WWL62 WWL63 semkeep64_column
xsa15 RBL15 VREF SAE Q15 VDD_SA VSS semkeep_sense

* VREF reservoir
xcref VSS VREF cap_cmim w=28.5u l=28.5u

* wire across the columns
xwvref VREF VSS cparasitic c=10f
xwpre_n PRE_N VSS cparasitic c=20f
xwsae SAE VSS cparasitic c=20f
xwrwl0 RWL0 VSS cparasitic c=23.744f
xwrwl1 RWL1 VSS cparasitic c=23.744f
xwrwl2 RWL2 VSS cparasitic c=23.744f
xwrwl3 RWL3 VSS cparasitic c=23.744f
xwrwl4 RWL4 VSS cparasitic c=23.744f
xwrwl5 RWL5 VSS cparasitic c=23.744f
xwrwl6 RWL6 VSS cparasitic c=23.744f
xwrwl7 RWL7 VSS cparasitic c=23.744f
xwrwl8 RWL8 VSS cparasitic c=23.744f
xwrwl9 RWL9 VSS cparasitic c=23.744f
xwrwl10 RWL10 VSS cparasitic c=23.744f
xwrwl11 RWL11 VSS cparasitic c=23.744f
xwrwl12 RWL12 VSS cparasitic c=23.744f
xwrwl13 RWL13 VSS cparasitic c=23.744f
xwrwl14 RWL14 VSS cparasitic c=23.744f
xwrwl15 RWL15 VSS cparasitic c=23.744f
xwrwl16 RWL16 VSS cparasitic c=23.744f
xwrwl17 RWL17 VSS cparasitic c=23.744f
xwrwl18 RWL18 VSS cparasitic c=23.744f
xwrwl19 RWL19 VSS cparasitic c=23.744f
xwrwl20 RWL20 VSS cparasitic c=23.744f
xwrwl21 RWL21 VSS cparasitic c=23.744f
xwrwl22 RWL22 VSS cparasitic c=23.744f
xwrwl23 RWL23 VSS cparasitic c=23.744f
xwrwl24 RWL24 VSS cparasitic c=23.744f
xwrwl25 RWL25 VSS cparasitic c=23.744f
xwrwl26 RWL26 VSS cparasitic c=23.744f
xwrwl27 RWL27 VSS cparasitic c=23.744f
xwrwl28 RWL28 VSS cparasitic c=23.744f
xwrwl29 RWL29 VSS cparasitic c=23.744f
xwrwl30 RWL30 VSS cparasitic c=23.744f
xwrwl31 RWL31 VSS cparasitic c=23.744f
xwrwl32 RWL32 VSS cparasitic c=23.744f
xwrwl33 RWL33 VSS cparasitic c=23.744f
xwrwl34 RWL34 VSS cparasitic c=23.744f
xwrwl35 RWL35 VSS cparasitic c=23.744f
xwrwl36 RWL36 VSS cparasitic c=23.744f
xwrwl37 RWL37 VSS cparasitic c=23.744f
xwrwl38 RWL38 VSS cparasitic c=23.744f
xwrwl39 RWL39 VSS cparasitic c=23.744f
xwrwl40 RWL40 VSS cparasitic c=23.744f
xwrwl41 RWL41 VSS cparasitic c=23.744f
xwrwl42 RWL42 VSS cparasitic c=23.744f
xwrwl43 RWL43 VSS cparasitic c=23.744f
xwrwl44 RWL44 VSS cparasitic c=23.744f
xwrwl45 RWL45 VSS cparasitic c=23.744f
xwrwl46 RWL46 VSS cparasitic c=23.744f
xwrwl47 RWL47 VSS cparasitic c=23.744f
xwrwl48 RWL48 VSS cparasitic c=23.744f
xwrwl49 RWL49 VSS cparasitic c=23.744f
xwrwl50 RWL50 VSS cparasitic c=23.744f
xwrwl51 RWL51 VSS cparasitic c=23.744f
xwrwl52 RWL52 VSS cparasitic c=23.744f
xwrwl53 RWL53 VSS cparasitic c=23.744f
xwrwl54 RWL54 VSS cparasitic c=23.744f
xwrwl55 RWL55 VSS cparasitic c=23.744f
xwrwl56 RWL56 VSS cparasitic c=23.744f
xwrwl57 RWL57 VSS cparasitic c=23.744f
xwrwl58 RWL58 VSS cparasitic c=23.744f
xwrwl59 RWL59 VSS cparasitic c=23.744f
xwrwl60 RWL60 VSS cparasitic c=23.744f
xwrwl61 RWL61 VSS cparasitic c=23.744f
xwrwl62 RWL62 VSS cparasitic c=23.744f
xwrwl63 RWL63 VSS cparasitic c=23.744f
xwwwl0 WWL0 VSS cparasitic c=25.264f
xwwwl1 WWL1 VSS cparasitic c=25.264f
xwwwl2 WWL2 VSS cparasitic c=25.264f
xwwwl3 WWL3 VSS cparasitic c=25.264f
xwwwl4 WWL4 VSS cparasitic c=25.264f
xwwwl5 WWL5 VSS cparasitic c=25.264f
xwwwl6 WWL6 VSS cparasitic c=25.264f
xwwwl7 WWL7 VSS cparasitic c=25.264f
xwwwl8 WWL8 VSS cparasitic c=25.264f
xwwwl9 WWL9 VSS cparasitic c=25.264f
xwwwl10 WWL10 VSS cparasitic c=25.264f
xwwwl11 WWL11 VSS cparasitic c=25.264f
xwwwl12 WWL12 VSS cparasitic c=25.264f
xwwwl13 WWL13 VSS cparasitic c=25.264f
xwwwl14 WWL14 VSS cparasitic c=25.264f
xwwwl15 WWL15 VSS cparasitic c=25.264f
xwwwl16 WWL16 VSS cparasitic c=25.264f
xwwwl17 WWL17 VSS cparasitic c=25.264f
xwwwl18 WWL18 VSS cparasitic c=25.264f
xwwwl19 WWL19 VSS cparasitic c=25.264f
xwwwl20 WWL20 VSS cparasitic c=25.264f
xwwwl21 WWL21 VSS cparasitic c=25.264f
xwwwl22 WWL22 VSS cparasitic c=25.264f
xwwwl23 WWL23 VSS cparasitic c=25.264f
xwwwl24 WWL24 VSS cparasitic c=25.264f
xwwwl25 WWL25 VSS cparasitic c=25.264f
xwwwl26 WWL26 VSS cparasitic c=25.264f
xwwwl27 WWL27 VSS cparasitic c=25.264f
xwwwl28 WWL28 VSS cparasitic c=25.264f
xwwwl29 WWL29 VSS cparasitic c=25.264f
xwwwl30 WWL30 VSS cparasitic c=25.264f
xwwwl31 WWL31 VSS cparasitic c=25.264f
xwwwl32 WWL32 VSS cparasitic c=25.264f
xwwwl33 WWL33 VSS cparasitic c=25.264f
xwwwl34 WWL34 VSS cparasitic c=25.264f
xwwwl35 WWL35 VSS cparasitic c=25.264f
xwwwl36 WWL36 VSS cparasitic c=25.264f
xwwwl37 WWL37 VSS cparasitic c=25.264f
xwwwl38 WWL38 VSS cparasitic c=25.264f
xwwwl39 WWL39 VSS cparasitic c=25.264f
xwwwl40 WWL40 VSS cparasitic c=25.264f
xwwwl41 WWL41 VSS cparasitic c=25.264f
xwwwl42 WWL42 VSS cparasitic c=25.264f
xwwwl43 WWL43 VSS cparasitic c=25.264f
xwwwl44 WWL44 VSS cparasitic c=25.264f
xwwwl45 WWL45 VSS cparasitic c=25.264f
xwwwl46 WWL46 VSS cparasitic c=25.264f
xwwwl47 WWL47 VSS cparasitic c=25.264f
xwwwl48 WWL48 VSS cparasitic c=25.264f
xwwwl49 WWL49 VSS cparasitic c=25.264f
xwwwl50 WWL50 VSS cparasitic c=25.264f
xwwwl51 WWL51 VSS cparasitic c=25.264f
xwwwl52 WWL52 VSS cparasitic c=25.264f
xwwwl53 WWL53 VSS cparasitic c=25.264f
xwwwl54 WWL54 VSS cparasitic c=25.264f
xwwwl55 WWL55 VSS cparasitic c=25.264f
xwwwl56 WWL56 VSS cparasitic c=25.264f
xwwwl57 WWL57 VSS cparasitic c=25.264f
xwwwl58 WWL58 VSS cparasitic c=25.264f
xwwwl59 WWL59 VSS cparasitic c=25.264f
xwwwl60 WWL60 VSS cparasitic c=25.264f
xwwwl61 WWL61 VSS cparasitic c=25.264f
xwwwl62 WWL62 VSS cparasitic c=25.264f
xwwwl63 WWL63 VSS cparasitic c=25.264f

.ends semkeep64_macro_power
