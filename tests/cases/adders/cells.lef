VERSION 5.7 ;
MACRO fa_mirror_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 2.720 ;
  SITE unithd ;
END fa_mirror_1
MACRO fa_ccmos_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 2.720 ;
  SITE unithd ;
END fa_ccmos_1
MACRO fa_gdi_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.900 BY 2.720 ;
  SITE unithd ;
END fa_gdi_1
MACRO nosize_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SITE unithd ;
END nosize_1
END LIBRARY
