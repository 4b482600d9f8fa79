# Test input of tests/cli/test_block_figures.sh (scripts/block/figures.py),
# written by hand. Two instances of the macro tiny (tiny.lef) in one row of
# bexlay_tall sites (lef/bexlay_tall_site.lef), the pair a / a_n routed on
# Metal2 to Metal4 (a the longer), a net c with no wiring, and VCC's
# special wiring. Layers and vias of the kit's sg13g2_tech.lef.
#
# Lengths by hand (DEF units, 1000 per um; a segment counts |dx| + |dy|):
#   a:   Metal2 (1000 2000)-(1000 6000)           4000
#        Via2_YX at (1000 6000): on to Metal3
#        Metal3 (1000 6000)-(4000 6000)           3000
#        Via3_XY at (4000 6000): on to Metal4
#        Metal4 (4000 6000)-(4000 9000, ext 0)    3000
#        RECT on Metal3 at (1000 6000): a patch, no length
#        L(a) = 10000 = 10.000 um; vias: Via2 1, Via3 1
#   a_n: Metal2 (2000 2000)-(2000 5000)           3000
#        Metal3 (2000 5000)-(4500 5000)           2500
#        Metal4 (4500 5000)-(4500 8200)           3200
#        L(a_n) = 8700 = 8.700 um; vias: Via2 1, Via3 1
#   mismatch |10000 - 8700| = 1300 = 1.300 um, 13.00 % of the longer (10.000 um)
#   per layer: Metal2 7000, Metal3 5500, Metal4 6200 = 18.700 um; Via2 2, Via3 2
# dbWire.getLength() (odb counts each non-via shape as |width - height|;
# Metal2 to Metal4 wires are 200 wide and their ends reach 100 past a point
# unless the point gives an extension):
#   a:   4000 + 3000 + (3000 + 100 + 0 - 200) + RECT |335 - 200|
#        = 4000 + 3000 + 2900 + 135 = 10035
#   a_n: 3000 + 2500 + 3200 = 8700
# Special wiring (VCC): Metal1 followpin (0 15120)-(19200 15120) 19200 =
#   19.200 um; one Via1_XY at (1000 15120): Via1 1.
# Die 20.000 x 20.000 um; one row of 40 sites of 0.48 x 15.12 um =
#   290.304 um^2; two tiny of 4.80 x 15.12 um = 145.152 um^2; utilisation
#   50.00 %. Instances 2; nets a, a_n, c (signal) and VCC (special); block
#   pins a, a_n.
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
      NEW Metal3 ( 4500 5000 ) Via3_XY ( * 8200 ) ;
    - c ( u1 A ) + USE SIGNAL ;
    - VCC ( u0 VCC ) ( u1 VCC ) + USE POWER ;
END NETS
END DESIGN
