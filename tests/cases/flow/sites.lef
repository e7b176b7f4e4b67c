VERSION 5.7 ;
MACRO whole_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 2.720 ;
  SITE unithd ;
END whole_1
MACRO over_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.3601 BY 2.720 ;
  SITE unithd ;
END over_1
MACRO under_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.3599 BY 2.720 ;
  SITE unithd ;
END under_1
MACRO nosize_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SITE unithd ;
END nosize_1
END LIBRARY
