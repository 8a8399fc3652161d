* ----------------------------------------------------------------------------
* luatic.spice  Luatic 100 kHz relaxation oscillator, top level
* ----------------------------------------------------------------------------
* Hand-written. The leaf cells come from their own files, which a bench
* includes beside this one. RST_N holds the oscillator under ARM while it is
* low. The test logic (TEST, GATE, SOUT, and RST_N again for its registers)
* is a synthesised block of its own and is not part of this netlist. The
* macro's SystemVerilog view joins the two.

.subckt luatic VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RST_N CLK

XVI VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IA IB IBIAS INIT luatic_vi

XCORE VDD VSS VREF IA IB IBIAS ARM RSTA RSTB SMPA SMPB XFRA XFRB CMPA CMPB OVR
+ VTH VTH luatic_core

XLATCH VDD VSS CMPA CMPB INIT OVR RST_N IBIAS VREF VTH RSTA RSTB SMPA SMPB XFRA
+ XFRB ARM CLK luatic_latch

* ---------------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------------
CWIBIAS IBIAS VDD 50f  $ wire estimate, bias line across the macro
CWINIT  INIT  VSS 10f  $ wire estimate
CWARM   ARM   VSS 10f  $ wire estimate
CWOVR   OVR   VSS 5f   $ wire estimate
CWCMPA  CMPA  VSS 10f  $ wire estimate
CWCMPB  CMPB  VSS 10f  $ wire estimate
CWRSTA  RSTA  VSS 10f  $ wire estimate
CWRSTB  RSTB  VSS 10f  $ wire estimate
CWSMPA  SMPA  VSS 10f  $ wire estimate
CWSMPB  SMPB  VSS 10f  $ wire estimate
CWXFRA  XFRA  VSS 10f  $ wire estimate
CWXFRB  XFRB  VSS 10f  $ wire estimate

.ends luatic
