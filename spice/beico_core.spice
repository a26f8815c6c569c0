* BEICO core

.subckt beico_core VDD VSS VSSQ PB VREF FB G VOUT

XBIAS VDD VSS VSSQ PB TAIL NCAS beico_bias
XSTAGE1 VDD VSS TAIL VREF FB NCAS G X beico_stage1

* compensation capacitor
* 1.1 pF: the loop crosses 0 dB at 31 MHz at tt and 24 MHz at ss_cold, above the
* 20 MHz row, with 58 deg or more of phase margin at ff
* bottom plate on VOUT to keep its substrate parasitic off X
XCC X VOUT cap_cmim w=27u l=27u

.ends beico_core
