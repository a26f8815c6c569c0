* BEICO core

.subckt beico_core VDD VSS VSSQ PB VREF FB G VOUT

XBIAS VDD VSS VSSQ PB TAIL NCAS beico_bias
XSTAGE1 VDD VSS TAIL VREF FB NCAS G X beico_stage1

* compensation capacitor
* 1.1 pF for a 40 MHz loop with gm1 0.55 mS
* bottom plate on VOUT to keep its substrate parasitic off X
XCC X VOUT cap_cmim w=27u l=27u

.ends beico_core
