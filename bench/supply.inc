* ==============================================================================
* supply.inc  Supply and ground through bond wires
* ==============================================================================
* The IP draws from VDD and returns into VSSI. The bench's buffers sit on VDRV
* and the board ground.

VSUP  VSUP  0     {vdd}
LSUP  VSUP  VSUPW 1n
RSUP  VSUPW VDD   0.5
LGND  VSSI  VGNDW 1n
RGND  VGNDW 0     0.5
VDRV  VDRV  0     {vdd}
