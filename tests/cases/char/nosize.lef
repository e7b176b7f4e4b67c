MACRO inv
  CLASS CORE ;
  ORIGIN 0 0 ;
END inv
