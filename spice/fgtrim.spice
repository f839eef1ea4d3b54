.subckt fgtrim VPP VDDA VDDL VSS IREF IBIAS IOUT CODE0 CODE1 CODE2 CODE3 CODE4
+ P_RD P_CG P_WP P_BD P_ID CMP_RST CMP_CLK TEST CMP_OUT TEST_EN SUPPLY_OK

* FLOATING-GATE CELL AND INJECTION HOOKS
* The hooks are bench devices (fg_injection) that add hot-electron injection
* to each pFET, so the drawn cell stays kit devices alone.
XCELL FG CG VWP NS SI DI SB DB SR DR VSS fg_cell
XHINJ VWP SI FG DI fg_injection
XHBIAS NS SB FG DB fg_injection
XHREAD VWP SR FG DR fg_injection

* SUPPLY SELECTOR AND MONITORS
XSUP VPP VDDA VDDL VSS VHI VDDL_LOST SUPPLY_OK supply_monitor

* PHASE SWITCHES
XSW VPP VDDA VHI VSS VWP DI DB NS DR RDC CG CGO
+ RD_H RDB_H CG_H CGB_H WP_H WPB_H BD_H BDB_H ID_H IDB_H fg_switches

* PROGRAM BIAS SERVO
XPB VWP NS VREF VSS prog_bias
XOTA VREF NS CGO BDB_H BD_H IB_OTA VPP VHI VSS ota
XBG IBIAS IB_OTA IB_MIR IB_CMP IB_DAC VREF WP_H EN_A ENB_A VDDA VSS bias_gen

* READ PATH
XRM RDC MIN SUM IOUT TEST_A TESTB_A IB_MIR VDDA VSS read_mirror
XDAC IREF B0 B0B B1 B1B B2 B2B B3 B3B B4 B4B PARK PARKB SUM MIN IB_DAC EN_A ENB_A VDDA VSS target_dac
XCMP SUM RST_A RSTB_A CLK_A CLKB_A CMP_OUT IB_CMP EN_A ENB_A VDDA VDDL VSS current_comparator

* LEVEL SHIFTERS TO VHI
XLRDH P_RD RD_H RDB_H VDDL VHI VSS VDDL_LOST level_shifter
XLCGH P_CG CG_H CGB_H VDDL VHI VSS VDDL_LOST level_shifter
XLWPH P_WP WP_H WPB_H VDDL VHI VSS VDDL_LOST level_shifter
XLBDH P_BD BD_H BDB_H VDDL VHI VSS VDDL_LOST level_shifter
XLIDH P_ID ID_H IDB_H VDDL VHI VSS VDDL_LOST level_shifter

* LEVEL SHIFTERS TO VDDA
XLRDA P_RD PARK PARKB VDDL VDDA VSS VDDL_LOST level_shifter
XLTST TEST TEST_A TESTB_A VDDL VDDA VSS VDDL_LOST level_shifter
XLTEN TEST_EN EN_A ENB_A VDDL VDDA VSS VDDL_LOST level_shifter
XLRST CMP_RST RST_A RSTB_A VDDL VDDA VSS VDDL_LOST level_shifter
XLCLK CMP_CLK CLK_A CLKB_A VDDL VDDA VSS VDDL_LOST level_shifter
XLC0 CODE0 B0 B0B VDDL VDDA VSS VDDL_LOST level_shifter
XLC1 CODE1 B1 B1B VDDL VDDA VSS VDDL_LOST level_shifter
XLC2 CODE2 B2 B2B VDDL VDDA VSS VDDL_LOST level_shifter
XLC3 CODE3 B3 B3B VDDL VDDA VSS VDDL_LOST level_shifter
XLC4 CODE4 B4 B4B VDDL VDDA VSS VDDL_LOST level_shifter

* WIRE LOADS BETWEEN BLOCKS
CWIRE_SUM SUM VSS 5f
CWIRE_MIN MIN VSS 5f
CWIRE_RDC RDC VSS 5f
CWIRE_CG CG VSS 5f
CWIRE_VREF VREF VSS 5f
CWIRE_VDDL_LOST VDDL_LOST VSS 30f
.ends fgtrim
