# Test input of tests/cli/test_block_figures.sh (scripts/block/figures.py),
# written by hand: pair_p_longer.def with one segment added to a_n, a
# Metal3 stub ( 2000 5000 ) ( 1400 * ) of 600 DEF units. Read against the
# database of pair_p_longer.def, the readings differ on net a_n, Metal3.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN pairs ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
ROW row0 bexlay_tall 0 0 N DO 40 BY 1 STEP 480 0 ;
COMPONENTS 2 ;
    - u0 tiny + PLACED ( 0 0 ) N ;
    - u1 tiny + PLACED ( 9600 0 ) N ;
END COMPONENTS
PINS 2 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL + LAYER Metal4 ( -100 0 ) ( 100 200 ) + PLACED ( 4000 19800 ) N ;
    - a_n + NET a_n + DIRECTION INPUT + USE SIGNAL + LAYER Metal4 ( -100 0 ) ( 100 200 ) + PLACED ( 4500 19800 ) N ;
END PINS
SPECIALNETS 1 ;
    - VCC ( * VCC ) + USE POWER
      + ROUTED Metal1 960 + SHAPE FOLLOWPIN ( 0 15120 ) ( 19200 15120 )
      NEW Metal1 0 ( 1000 15120 ) Via1_XY ;
END SPECIALNETS
NETS 4 ;
    - a ( PIN a ) ( u0 A ) + USE SIGNAL
      + ROUTED Metal2 ( 1000 2000 ) ( * 6000 ) Via2_YX ( 4000 * )
      NEW Metal3 ( 4000 6000 ) Via3_XY ( * 9000 0 )
      NEW Metal3 ( 1000 6000 ) RECT ( -335 -100 0 100 ) ;
    - a_n ( PIN a_n ) ( u0 A_N ) + USE SIGNAL
      + ROUTED Metal2 ( 2000 2000 ) ( * 5000 ) Via2_YX ( 4500 * )
      NEW Metal3 ( 4500 5000 ) Via3_XY ( * 8200 )
      NEW Metal3 ( 2000 5000 ) ( 1400 * ) ;
    - c ( u1 A ) + USE SIGNAL ;
    - VCC ( u0 VCC ) ( u1 VCC ) + USE POWER ;
END NETS
END DESIGN
