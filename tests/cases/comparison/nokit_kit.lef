MACRO nokit_kit_a
  CLASS CORE ;
  SIZE 2.760 BY 2.720 ;
END nokit_kit_a

MACRO nokit_kit_b
  CLASS CORE ;
  SIZE 0.920 BY 2.720 ;
END nokit_kit_b
