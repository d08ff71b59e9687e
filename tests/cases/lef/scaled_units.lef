VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  TIME NANOSECONDS 100 ;
  CAPACITANCE PICOFARADS 1000 ;
  RESISTANCE OHMS 10000 ;
  DATABASE MICRONS 2000 ;
END UNITS

MANUFACTURINGGRID 0.005 ;

LAYER poly
  TYPE MASTERSLICE ;
END poly

LAYER m1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.5 ;
  WIDTH 0.2 ;        # minimum width
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.2
     WIDTH 2 0.4 ;
  RESISTANCE RPERSQ 0.08 ;
  CAPACITANCE CPERSQDIST 5E-5 ;
  EDGECAPACITANCE 3E-5 ;
END m1

LAYER v1
  TYPE CUT ;
  WIDTH 0.2 ;
  RESISTANCE 2.5 ;
END v1

LAYER m2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.8 ;
  WIDTH 0.4 ;
  EDGECAPACITANCE 4E-5 ;
  CAPACITANCE CPERSQDIST 2E-5 ;
  RESISTANCE RPERSQ 0.05 ;
END m2

END LIBRARY
