VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN awaro_seq ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;

COMPONENTS 5 ;
- header_buffer sky130_fd_sc_hd__buf_2 ;
- clamp_buffer sky130_fd_sc_hd__buf_2 ;
- enable_buffer sky130_fd_sc_hd__buf_2 ;
- ready_buffer sky130_fd_sc_hd__buf_2 ;
- sleep_inverter sky130_fd_sc_hd__inv_1 ;
END COMPONENTS

PINS 9 ;
- CLK + NET CLK + DIRECTION INPUT + USE SIGNAL ;
- RST_N + NET RST_N + DIRECTION INPUT + USE SIGNAL ;
- SLEEP + NET SLEEP + DIRECTION INPUT + USE SIGNAL ;
- HDR_N + NET HDR_N + DIRECTION OUTPUT + USE SIGNAL ;
- CLAMP + NET CLAMP + DIRECTION OUTPUT + USE SIGNAL ;
- CLK_EN + NET CLK_EN + DIRECTION OUTPUT + USE SIGNAL ;
- READY + NET READY + DIRECTION OUTPUT + USE SIGNAL ;
- VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER ;
- VSS + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND ;
END PINS

SPECIALNETS 2 ;
- VDD ( PIN VDD ) ( * VPWR ) ( * VPB ) + USE POWER ;
- VSS ( PIN VSS ) ( * VGND ) ( * VNB ) + USE GROUND ;
END SPECIALNETS

NETS 8 ;
- CLK ( PIN CLK ) ( header_buffer A ) ;
- RST_N ( PIN RST_N ) ( clamp_buffer A ) ;
- SLEEP ( PIN SLEEP ) ( sleep_inverter A ) ;
- awake ( sleep_inverter Y ) ( enable_buffer A ) ( ready_buffer A ) ;
- HDR_N ( PIN HDR_N ) ( header_buffer X ) ;
- CLAMP ( PIN CLAMP ) ( clamp_buffer X ) ;
- CLK_EN ( PIN CLK_EN ) ( enable_buffer X ) ;
- READY ( PIN READY ) ( ready_buffer X ) ;
END NETS

END DESIGN
