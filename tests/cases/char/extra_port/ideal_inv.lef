MACRO ideal_inv
  CLASS CORE ;
  SIZE 1.920 BY 5.040 ;
END ideal_inv
