VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO udm_inv_1
  CLASS CORE ;
  FOREIGN udm_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.38 BY 2.72 ;
  SYMMETRY X Y ;
  SITE unithd ;
END udm_inv_1
END LIBRARY
