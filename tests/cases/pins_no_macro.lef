# Test input for tests/lef.test: a LEF with a SITE and no MACRO.
VERSION 5.7 ;
SITE CoreSite
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
END CoreSite
END LIBRARY
