LAYER M4
  TYPE ROUTING ;
 PITCH 0.048 ;
 WIDTH 0.024 ;
 SPACING 0.024 ;
 PROPERTY LEF58_SPACING "
 SPACING 0.024 ENDOFLINE 0.025 WITHIN 0.04 ENDTOEND 0.04 ; " ;
  SPACINGTABLE
 PARALLELRUNLENGTH 0.0
 WIDTH 0.0 0.024
 WIDTH 0.025 0.072 ;
END M4
