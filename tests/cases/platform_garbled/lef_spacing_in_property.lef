LAYER M4
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
 PITCH 0.048 ;
 WIDTH 0.024 ;
 PROPERTY LEF58_SPACING "
 SPACING 0.1 ;
 " ;
 SPACING 0.024 ;
END M4
