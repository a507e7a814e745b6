VERSION 5.8 ;
MACRO avd_nor2a_1
  CLASS CORE ;
  SIZE 2.4 BY 3.78 ;
END avd_nor2a_1
END LIBRARY
