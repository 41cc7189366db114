* One-hot transmission-gate multiplexers: select Si high (and SiN low) passes Di to Y.
* Their NMOS and PMOS gates are different nets, so no column holds both rows' fingers of
* one gate: the PMOS fingers sit in one block and the NMOS fingers in the next, and every
* input Di (a diffusion in each block) crosses the middle with Y. In every column order,
* tgmux6's nets need one track more than the channel and the two bypass tracks hold (and
* three more than the channel alone); some of tgmux5's orders need exactly as many as
* there are with the bypass tracks. tgmux6's data nets and output are precharged (dynamic):
* they may not leave Metal1 for Metal2 either, so no family of the plan routes it.

.SUBCKT tgmux5 Y S0 S0N D0 S1 S1N D1 S2 S2N D2 S3 S3N D3 S4 S4N D4 VDD VSS
*.PININFO S0:I S0N:I D0:I S1:I S1N:I D1:I S2:I S2N:I D2:I S3:I S3N:I D3:I S4:I S4N:I D4:I Y:O VDD:P VSS:G
MN0 Y S0 D0 VSS sg13_hv_nmos w=1.0u l=0.45u
MP0 Y S0N D0 VDD sg13_hv_pmos w=1.0u l=0.45u
MN1 Y S1 D1 VSS sg13_hv_nmos w=1.0u l=0.45u
MP1 Y S1N D1 VDD sg13_hv_pmos w=1.0u l=0.45u
MN2 Y S2 D2 VSS sg13_hv_nmos w=1.0u l=0.45u
MP2 Y S2N D2 VDD sg13_hv_pmos w=1.0u l=0.45u
MN3 Y S3 D3 VSS sg13_hv_nmos w=1.0u l=0.45u
MP3 Y S3N D3 VDD sg13_hv_pmos w=1.0u l=0.45u
MN4 Y S4 D4 VSS sg13_hv_nmos w=1.0u l=0.45u
MP4 Y S4N D4 VDD sg13_hv_pmos w=1.0u l=0.45u
.ENDS

.SUBCKT tgmux6 Y S0 S0N D0 S1 S1N D1 S2 S2N D2 S3 S3N D3 S4 S4N D4 S5 S5N D5 VDD VSS
*.PININFO S0:I S0N:I D0:I S1:I S1N:I D1:I S2:I S2N:I D2:I S3:I S3N:I D3:I S4:I S4N:I D4:I S5:I S5N:I D5:I Y:O VDD:P VSS:G
*.DYNAMIC Y D0 D1 D2 D3 D4 D5
MN0 Y S0 D0 VSS sg13_hv_nmos w=1.0u l=0.45u
MP0 Y S0N D0 VDD sg13_hv_pmos w=1.0u l=0.45u
MN1 Y S1 D1 VSS sg13_hv_nmos w=1.0u l=0.45u
MP1 Y S1N D1 VDD sg13_hv_pmos w=1.0u l=0.45u
MN2 Y S2 D2 VSS sg13_hv_nmos w=1.0u l=0.45u
MP2 Y S2N D2 VDD sg13_hv_pmos w=1.0u l=0.45u
MN3 Y S3 D3 VSS sg13_hv_nmos w=1.0u l=0.45u
MP3 Y S3N D3 VDD sg13_hv_pmos w=1.0u l=0.45u
MN4 Y S4 D4 VSS sg13_hv_nmos w=1.0u l=0.45u
MP4 Y S4N D4 VDD sg13_hv_pmos w=1.0u l=0.45u
MN5 Y S5 D5 VSS sg13_hv_nmos w=1.0u l=0.45u
MP5 Y S5N D5 VDD sg13_hv_pmos w=1.0u l=0.45u
.ENDS
