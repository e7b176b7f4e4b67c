# Macros for the area reader tests
VERSION 5.7 ;
SITE unithd
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
END unithd
MACRO kit_buf_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
END kit_buf_1
MACRO kit_nosize_1
  CLASS CORE ;
  SITE unithd ;
END kit_nosize_1
MACRO kit_inv_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
END kit_inv_1
MACRO kit_garbled_1
  CLASS CORE ;
  SIZE 1.380 2.720 ;
END kit_garbled_1
MACRO kit_twice_1
  SIZE 1.380 BY 2.720 ;
  SIZE 2.760 BY 2.720 ;
END kit_twice_1
MACRO kit_open_1
  SIZE 0.920 BY 2.720 ;
