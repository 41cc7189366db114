VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE shtick_hv_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 5.880 ;
END shtick_hv_site

MACRO buf_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN buf_x2 0 0 ;
  SIZE 3.840 BY 5.880 ;
  SYMMETRY X Y ;
  SITE shtick_hv_site ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 1.995 1.825 2.205 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 1.995 2.785 2.205 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.670 3.840 6.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.210 3.840 0.210 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.480 0.000 0.640 1.765 ;
      RECT 0.480 3.725 0.640 5.880 ;
      RECT 1.310 1.165 1.470 5.005 ;
      RECT 1.675 2.415 3.130 2.625 ;
      RECT 2.140 0.000 2.300 1.765 ;
      RECT 2.140 3.725 2.300 5.880 ;
      RECT 2.970 1.165 3.130 5.005 ;
  END
END buf_x2

MACRO decap_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN decap_x4 0 0 ;
  SIZE 4.320 BY 5.880 ;
  SYMMETRY X Y ;
  SITE shtick_hv_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.670 4.320 6.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.210 4.320 0.210 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.380 3.715 0.540 5.880 ;
      RECT 1.210 1.995 1.370 5.335 ;
      RECT 1.210 1.995 2.730 2.205 ;
      RECT 1.575 2.415 3.095 2.625 ;
      RECT 2.040 3.715 2.200 5.880 ;
      RECT 2.105 0.000 2.265 1.775 ;
      RECT 2.935 0.495 3.095 2.625 ;
      RECT 3.765 0.000 3.925 1.775 ;
  END
END decap_x4

MACRO fill_x1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN fill_x1 0 0 ;
  SIZE 0.480 BY 5.880 ;
  SYMMETRY X Y ;
  SITE shtick_hv_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.670 0.480 6.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.210 0.480 0.210 ;
    END
  END VSS
END fill_x1

MACRO fill_x2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN fill_x2 0 0 ;
  SIZE 0.960 BY 5.880 ;
  SYMMETRY X Y ;
  SITE shtick_hv_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.670 0.960 6.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.210 0.960 0.210 ;
    END
  END VSS
END fill_x2

MACRO fill_x4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN fill_x4 0 0 ;
  SIZE 1.920 BY 5.880 ;
  SYMMETRY X Y ;
  SITE shtick_hv_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.670 1.920 6.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.210 1.920 0.210 ;
    END
  END VSS
END fill_x4

MACRO inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_x1 0 0 ;
  SIZE 1.920 BY 5.880 ;
  SYMMETRY X Y ;
  SITE shtick_hv_site ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 2.415 1.825 2.625 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.995 1.005 2.205 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.670 1.920 6.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.210 1.920 0.210 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.380 0.000 0.540 1.765 ;
      RECT 0.380 3.725 0.540 5.880 ;
      RECT 1.210 1.165 1.370 5.005 ;
  END
END inv_x1

MACRO inv_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_x4 0 0 ;
  SIZE 4.320 BY 5.880 ;
  SYMMETRY X Y ;
  SITE shtick_hv_site ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.210 1.995 3.030 2.205 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.995 1.005 2.205 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.670 4.320 6.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.210 4.320 0.210 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.380 0.000 0.540 1.765 ;
      RECT 0.380 3.725 0.540 5.880 ;
      RECT 1.210 1.165 1.370 5.005 ;
      RECT 2.040 0.000 2.200 1.765 ;
      RECT 2.040 3.725 2.200 5.880 ;
      RECT 2.870 1.165 3.030 5.005 ;
      RECT 3.700 0.000 3.860 1.765 ;
      RECT 3.700 3.725 3.860 5.880 ;
  END
END inv_x4

MACRO tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN tap 0 0 ;
  SIZE 0.960 BY 5.880 ;
  SYMMETRY X Y ;
  SITE shtick_hv_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.670 0.960 6.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.210 0.960 0.210 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.400 0.000 0.560 0.550 ;
      RECT 0.400 5.270 0.560 5.880 ;
  END
END tap

MACRO tiehi
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  FOREIGN tiehi 0 0 ;
  SIZE 2.880 BY 5.880 ;
  SYMMETRY X Y ;
  SITE shtick_hv_site ;
  PIN H
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.380 2.415 2.265 2.625 ;
    END
  END H
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.670 2.880 6.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.210 2.880 0.210 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.380 0.000 0.540 1.765 ;
      RECT 0.380 2.415 0.540 5.005 ;
      RECT 0.745 1.995 1.370 2.205 ;
      RECT 1.210 1.165 1.370 2.205 ;
      RECT 1.240 3.725 1.400 5.880 ;
      RECT 2.105 2.415 2.265 5.005 ;
  END
END tiehi

MACRO tielo
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN tielo 0 0 ;
  SIZE 1.920 BY 5.880 ;
  SYMMETRY X Y ;
  SITE shtick_hv_site ;
  PIN L
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 1.995 1.825 2.205 ;
    END
  END L
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.670 1.920 6.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.210 1.920 0.210 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.380 0.000 0.540 1.765 ;
      RECT 0.380 3.725 0.540 5.880 ;
      RECT 0.745 2.415 1.370 2.625 ;
      RECT 1.210 1.165 1.370 2.205 ;
      RECT 1.210 2.415 1.370 5.005 ;
  END
END tielo

END LIBRARY
