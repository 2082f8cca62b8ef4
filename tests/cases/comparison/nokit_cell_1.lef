MACRO nokit_cell_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 5.440 ;
END nokit_cell_1
