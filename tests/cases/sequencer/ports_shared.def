VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN awaro_seq ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;

COMPONENTS 3 ;
- clock_inverter sky130_fd_sc_hd__inv_1 ;
- sleep_inverter sky130_fd_sc_hd__inv_1 ;
- header_buffer sky130_fd_sc_hd__nand2_1 ;
END COMPONENTS

PINS 7 ;
- CLK + NET CLK + DIRECTION INPUT + USE SIGNAL ;
- RST_N + NET RST_N + DIRECTION INPUT + USE SIGNAL ;
- AWAKE + NET AWAKE + DIRECTION INPUT + USE SIGNAL ;
- HDR_N + NET HDR_N + DIRECTION OUTPUT + USE SIGNAL ;
- CLAMP + NET HDR_N + DIRECTION OUTPUT + USE SIGNAL ;
- VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER ;
- VSS + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND ;
END PINS

SPECIALNETS 2 ;
- VDD ( PIN VDD ) ( * VPWR ) ( * VPB ) + USE POWER ;
- VSS ( PIN VSS ) ( * VGND ) ( * VNB ) + USE GROUND ;
END SPECIALNETS

NETS 5 ;
- CLK ( PIN CLK ) ( clock_inverter A ) ;
- clock_n ( clock_inverter Y ) ( header_buffer A ) ;
- RST_N ( PIN RST_N ) ( header_buffer B ) ;
- AWAKE ( PIN AWAKE ) ( sleep_inverter A ) ;
- HDR_N ( PIN HDR_N ) ( PIN CLAMP ) ( header_buffer Y ) ;
END NETS

END DESIGN
