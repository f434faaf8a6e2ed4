VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN noa_seq ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 110400 109620 ) ;
COMPONENTS 10 ;
    - FILLER_0_0 sg13g2_fill_2 + SOURCE DIST + PLACED ( 19200 18900 ) N ;
    - FILLER_0_2 sg13g2_fill_2 + SOURCE DIST + PLACED ( 20160 18900 ) N ;
    - FILLER_0_4 sg13g2_fill_1 + SOURCE DIST + PLACED ( 21120 18900 ) N ;
    - FILLER_1_0 sg13g2_fill_1 + SOURCE DIST + PLACED ( 19200 22680 ) FS ;
    - FILLER_1_1 sg13g2_fill_1 + SOURCE DIST + PLACED ( 19680 22680 ) FS ;
    - _25_ sg13g2_inv_1 + PLACED ( 42240 68040 ) FS ;
    - \clamp$_DFF_PN1_ sg13g2_dfrbpq_1 + PLACED ( 48000 56700 ) N ;
    - \count[0]$_DFF_PN0_ sg13g2_dfrbpq_1
      + PLACED ( 35040 41580 ) N ;
    - clkbuf_0_clk sg13g2_buf_4 + SOURCE TIMING + PLACED ( 36480 45360 ) FS ;
END COMPONENTS
END DESIGN
