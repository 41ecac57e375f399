# Test case of tests/test_pin_access.py: no Metal2 layer, though a via names Metal2
# Cut down from the kit's sg13g2_tech.lef.
VERSION 5.8 ;

VIA Via1_XX DEFAULT
  LAYER Metal1 ;
      RECT -0.145 -0.105 0.145 0.105 ;
  LAYER Via1 ;
      RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal2 ;
      RECT -0.145 -0.1 0.145 0.1 ;
END Via1_XX

END LIBRARY
