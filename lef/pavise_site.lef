# generated from tech/template.toml by python3 views/site_lef.py lef/pavise_site.lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE pavise_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 5.100 ;
END pavise_site

END LIBRARY
