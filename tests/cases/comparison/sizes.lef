VERSION 5.7 ;
MACRO cell_sized
  CLASS CORE ;
  SIZE 2.300 BY 2.720 ;
END cell_sized
MACRO cell_unsized
  CLASS CORE ;
END cell_unsized
MACRO cell_garbled
  SIZE 2.3x0 BY 2.720 ;
END cell_garbled
MACRO cell_flat
  SIZE 0.000 BY 2.720 ;
END cell_flat
END LIBRARY
