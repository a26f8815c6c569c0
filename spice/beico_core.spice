* BEICO core

.subckt beico_core VDD VSS VSSQ PB VREF FB G VOUT

XBIAS VDD VSS VSSQ PB TAIL NCAS NBIAS beico_bias
XSTAGE1 VDD VSS TAIL VREF FB NCAS NBIAS G X beico_stage1

* compensation capacitor
* 1.35 pF: the loop crosses 0 dB at 32 MHz at tt and 24 MHz at ss_cold, above the
* 20 MHz row, with 64 deg or more of phase margin at ff on the schematic and 62 deg extracted
* bottom plate on VOUT to keep its substrate parasitic off X
XCC X VOUT cap_cmim w=30u l=30u

.ends beico_core
