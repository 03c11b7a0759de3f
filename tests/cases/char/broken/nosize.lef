MACRO ideal_inv
  CLASS CORE ;
END ideal_inv
