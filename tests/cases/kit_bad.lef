VERSION 5.7 ;
MACRO case_no_size
  CLASS CORE ;
END case_no_size
MACRO case_no_by
  SIZE 1.380 X 2.720 ;
END case_no_by
MACRO case_word_size
  SIZE wide BY 2.720 ;
END case_word_size
MACRO case_zero_width
  SIZE 0.000 BY 2.720 ;
END case_zero_width
MACRO case_no_end
  SIZE 1.380 BY 2.720 ;
MACRO case_last
  SIZE 1.380 BY 2.720 ;
END case_last
END LIBRARY
