* hak24e_core: bias, buffer and output switch, the drawn part of hak24e
.subckt hak24e_core VDD VSS IREF EN_PA VBP TANKP TANKN BUFD SWG NEUT DRAIN
XBIAS VDD VSS IREF EN_PA VBP VBN VCAS VSW bias
XBUF VDD VSS TANKP TANKN VBN VCAS BUFD SWG buffer
XSW VSS VSW SWG DRAIN NEUT pa_switch
.ends hak24e_core
