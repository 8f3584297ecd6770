# Test case: lef/cohard.lef with the macros of cohard_tap_1 and cohard_fill_1 cut out
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE cohard_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 5.460 ;
END cohard_site

MACRO cohard_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cohard_inv_1 0 0 ;
  SIZE 2.400 BY 5.460 ;
  SYMMETRY X Y ;
  SITE cohard_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 1.390 0.850 1.550 ;
        RECT 0.590 3.500 0.850 3.660 ;
        RECT 0.590 1.390 0.850 3.660 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.070 0.580 1.330 0.740 ;
        RECT 1.070 4.350 1.330 4.850 ;
        RECT 1.070 0.580 1.330 4.850 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.250 2.400 5.670 ;
        RECT 0.100 4.300 0.260 5.460 ;
        RECT 0.610 4.300 0.770 5.460 ;
        RECT 1.630 4.300 1.790 5.460 ;
        RECT 2.140 4.300 2.300 5.460 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.210 2.400 0.210 ;
        RECT 0.100 0.000 0.260 0.790 ;
        RECT 0.610 0.000 0.770 0.790 ;
        RECT 1.630 0.000 1.790 0.790 ;
        RECT 2.140 0.000 2.300 0.790 ;
    END
  END VSS
END cohard_inv_1

END LIBRARY
