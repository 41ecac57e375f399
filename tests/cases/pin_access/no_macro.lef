# Test case of tests/test_pin_access.py: a library with no MACRO
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

END LIBRARY
