VERSION 5.8 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE ectal_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END ectal_site

END LIBRARY
