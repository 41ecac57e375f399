# Test case of tests/test_pin_access.py: the Metal2 layer without its PITCH
# Cut down from the kit's sg13g2_tech.lef.
VERSION 5.8 ;

LAYER Metal2
  TYPE		ROUTING ;
  DIRECTION	VERTICAL ;
  OFFSET	0.0 ;
  WIDTH		0.20 ;
  MAXWIDTH	30 ;
  MINIMUMDENSITY        35.0 ;
  MAXIMUMDENSITY        60.0 ;
  DENSITYCHECKSTEP 100 ;
  DENSITYCHECKWINDOW 200 200 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00    1.00    10.00
  WIDTH 0.00        0.21    0.21    0.21
  WIDTH 0.39        0.21    0.24    0.24
  WIDTH 10.0        0.21    0.24    0.60 ;
  MINIMUMCUT 2 WIDTH 1.4 ;
  AREA      0.144 ;
  HEIGHT 1.880 ;
  #CURRENTDEN 0 ;
  THICKNESS 0.450 ;
  ANTENNACUMAREARATIO 200 ;
  ANTENNACUMDIFFAREARATIO PWL ( ( 0 200 ) ( 0.159 200 ) ( 0.16  3200 ) ( 100 2000000 ) ) ;
  WIREEXTENSION 0.10 ;
  RESISTANCE RPERSQ 0.103 ;
  CAPACITANCE  CPERSQDIST 1.81E-05 ;
  EDGECAPACITANCE  4.47E-05 ;
  DCCURRENTDENSITY AVERAGE 2 ;
END Metal2

VIA Via1_XX DEFAULT
  LAYER Metal1 ;
      RECT -0.145 -0.105 0.145 0.105 ;
  LAYER Via1 ;
      RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal2 ;
      RECT -0.145 -0.1 0.145 0.1 ;
END Via1_XX

END LIBRARY
