VERSION 5.7 ;
# Two macros whose names share a prefix
MACRO case_buffer
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
  END A
END case_buffer
MACRO case_buffer_wide
  CLASS CORE ;
  SIZE 2.760 BY 2.720 ;
END case_buffer_wide
END LIBRARY
