* sram16x16_core.sp    transistor core of the 16x16 SRAM macro
* ------------------------------------------------------------------------------

.include spice/io.sp
.include spice/timing_control.sp
.include spice/row_decoder.sp
.include spice/replica_column.sp
.include spice/delay_line.sp
.include spice/column.sp

.subckt sram16x16_core CLK RST EN WE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ CODE0 CODE1
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 VDD VSS

* input and output stage
xio LAT_OPEN EN WE ADDR0 ADDR1 ADDR2 ADDR3
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ EN_L WE_L A0 A1 A2 A3 A0B A1B A2B A3B
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ SAE
+ SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 SO8 SO9 SO10 SO11 SO12 SO13 SO14 SO15
+ SOB0 SOB1 SOB2 SOB3 SOB4 SOB5 SOB6 SOB7 SOB8 SOB9 SOB10 SOB11 SOB12 SOB13 SOB14 SOB15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 VDD VSS io

* self timing
xtiming CLK RST EN_L WE_L RDET FIRE SAE PCH_B WL_EN DWL RPCH_B WE_EN LAT_OPEN SAE_EN READ VDD VSS
+ timing_control
xreplica DWL RPCH_B RDET VDD VSS replica_column
xdelay RDET READ CODE0 CODE1 SAE_EN FIRE SAE VDD VSS delay_line

* row decoder
xdecoder A0 A1 A2 A3 A0B A1B A2B A3B WL_EN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS row_decoder

* bit columns
xcolumn0 BL0 BLB0
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WE_EN D0 SAE SO0 SOB0 VDD VSS column
xcolumn1 BL1 BLB1
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WE_EN D1 SAE SO1 SOB1 VDD VSS column
xcolumn2 BL2 BLB2
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WE_EN D2 SAE SO2 SOB2 VDD VSS column
xcolumn3 BL3 BLB3
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WE_EN D3 SAE SO3 SOB3 VDD VSS column
xcolumn4 BL4 BLB4
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WE_EN D4 SAE SO4 SOB4 VDD VSS column
xcolumn5 BL5 BLB5
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WE_EN D5 SAE SO5 SOB5 VDD VSS column
xcolumn6 BL6 BLB6
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WE_EN D6 SAE SO6 SOB6 VDD VSS column
xcolumn7 BL7 BLB7
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WE_EN D7 SAE SO7 SOB7 VDD VSS column
xcolumn8 BL8 BLB8
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WE_EN D8 SAE SO8 SOB8 VDD VSS column
xcolumn9 BL9 BLB9
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WE_EN D9 SAE SO9 SOB9 VDD VSS column
xcolumn10 BL10 BLB10
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WE_EN D10 SAE SO10 SOB10 VDD VSS column
xcolumn11 BL11 BLB11
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WE_EN D11 SAE SO11 SOB11 VDD VSS column
xcolumn12 BL12 BLB12
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WE_EN D12 SAE SO12 SOB12 VDD VSS column
xcolumn13 BL13 BLB13
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WE_EN D13 SAE SO13 SOB13 VDD VSS column
xcolumn14 BL14 BLB14
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WE_EN D14 SAE SO14 SOB14 VDD VSS column
xcolumn15 BL15 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PCH_B WE_EN D15 SAE SO15 SOB15 VDD VSS column

.ends sram16x16_core
