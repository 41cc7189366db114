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

MACRO buf_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN buf_x4 0 0 ;
  SIZE 5.280 BY 5.880 ;
  SYMMETRY X Y ;
  SITE shtick_hv_site ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.210 1.995 3.030 2.205 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.455 1.995 4.325 2.205 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.670 5.280 6.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.210 5.280 0.210 ;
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
      RECT 3.235 2.415 4.690 2.625 ;
      RECT 3.700 0.000 3.860 1.765 ;
      RECT 3.700 3.725 3.860 5.880 ;
      RECT 4.530 1.165 4.690 5.005 ;
  END
END buf_x4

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

MACRO fcr
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fcr 0 0 ;
  SIZE 2.880 BY 5.880 ;
  SYMMETRY X Y ;
  SITE shtick_hv_site ;
  PIN NN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 1.995 2.785 2.205 ;
    END
  END NN
  PIN NP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.995 1.005 2.205 ;
    END
  END NP
  PIN CLKB
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 2.415 2.305 2.625 ;
    END
  END CLKB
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
      RECT 0.380 0.865 0.540 2.205 ;
      RECT 2.040 0.865 2.200 2.205 ;
  END
END fcr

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

MACRO inv_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_x2 0 0 ;
  SIZE 2.880 BY 5.880 ;
  SYMMETRY X Y ;
  SITE shtick_hv_site ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 1.995 1.825 2.205 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 2.415 1.005 2.625 ;
    END
  END A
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
      RECT 0.380 3.725 0.540 5.880 ;
      RECT 1.210 1.165 1.370 5.005 ;
      RECT 2.040 0.000 2.200 1.765 ;
      RECT 2.040 3.725 2.200 5.880 ;
  END
END inv_x2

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

MACRO n_and2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN n_and2 0 0 ;
  SIZE 5.280 BY 5.880 ;
  SYMMETRY X Y ;
  SITE shtick_hv_site ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.380 1.995 1.835 2.205 ;
    END
  END Y
  PIN DN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.745 2.415 4.755 2.625 ;
    END
  END DN
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.935 2.835 4.705 3.045 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.975 1.995 3.745 2.205 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 1.995 2.785 2.205 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.670 5.280 6.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.210 5.280 0.210 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.380 1.165 0.540 5.005 ;
      RECT 1.210 0.000 1.370 1.765 ;
      RECT 1.210 3.805 1.370 5.880 ;
      RECT 2.040 2.415 2.200 4.065 ;
      RECT 2.870 3.655 3.030 5.880 ;
      RECT 4.595 0.475 4.755 2.625 ;
  END
END n_and2

MACRO n_carry
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN n_carry 0 0 ;
  SIZE 7.680 BY 5.880 ;
  SYMMETRY X Y ;
  SITE shtick_hv_site ;
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.380 1.995 1.835 2.205 ;
    END
  END CO
  PIN DN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.745 2.835 6.415 3.045 ;
    END
  END DN
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.130 3.255 6.050 3.465 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.300 2.415 5.220 2.625 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.335 3.255 7.105 3.465 ;
    END
  END C
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 2.415 2.785 2.625 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.670 7.680 6.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.210 7.680 0.210 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.380 1.165 0.540 5.005 ;
      RECT 1.210 0.000 1.370 1.765 ;
      RECT 1.210 3.805 1.370 5.880 ;
      RECT 2.040 2.835 2.200 3.905 ;
      RECT 2.870 3.655 3.030 5.880 ;
      RECT 2.900 1.555 3.060 2.205 ;
      RECT 2.900 1.995 4.755 2.205 ;
      RECT 3.765 0.475 3.925 1.755 ;
      RECT 3.765 1.155 7.245 1.365 ;
      RECT 4.595 1.555 4.755 2.205 ;
      RECT 6.255 1.555 6.415 3.045 ;
      RECT 7.085 0.475 7.245 1.755 ;
  END
END n_carry

MACRO n_or2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN n_or2 0 0 ;
  SIZE 5.280 BY 5.880 ;
  SYMMETRY X Y ;
  SITE shtick_hv_site ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.380 1.995 1.835 2.205 ;
    END
  END Y
  PIN DN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.745 2.415 3.925 2.625 ;
    END
  END DN
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.935 2.835 4.705 3.045 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.975 2.835 3.745 3.045 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 1.995 2.785 2.205 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.670 5.280 6.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.210 5.280 0.210 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.380 1.165 0.540 5.005 ;
      RECT 1.210 0.000 1.370 1.765 ;
      RECT 1.210 3.805 1.370 5.880 ;
      RECT 2.040 2.415 2.200 3.905 ;
      RECT 2.870 3.655 3.030 5.880 ;
      RECT 2.900 1.055 3.060 1.655 ;
      RECT 2.900 1.155 4.755 1.365 ;
      RECT 3.765 1.555 3.925 2.625 ;
      RECT 4.595 1.055 4.755 1.655 ;
  END
END n_or2

MACRO n_sum
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN n_sum 0 0 ;
  SIZE 11.520 BY 5.880 ;
  SYMMETRY X Y ;
  SITE shtick_hv_site ;
  PIN SN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.380 1.995 1.835 2.205 ;
    END
  END SN
  PIN DN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.745 2.835 9.860 3.045 ;
    END
  END DN
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.695 3.255 10.465 3.465 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.735 2.415 9.505 2.625 ;
    END
  END AN
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.745 3.255 8.665 3.465 ;
    END
  END B
  PIN BN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.915 2.415 7.835 2.625 ;
    END
  END BN
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.455 2.415 4.225 2.625 ;
    END
  END C
  PIN CN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.415 2.415 5.185 2.625 ;
    END
  END CN
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 2.415 2.785 2.625 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.670 11.520 6.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.210 11.520 0.210 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.380 1.165 0.540 5.005 ;
      RECT 1.210 0.000 1.370 1.765 ;
      RECT 1.210 3.725 1.370 5.880 ;
      RECT 2.040 2.835 2.200 3.905 ;
      RECT 2.870 1.555 3.030 2.205 ;
      RECT 2.870 1.995 4.370 2.205 ;
      RECT 2.870 3.655 3.030 5.880 ;
      RECT 3.380 0.710 3.540 0.970 ;
      RECT 3.380 0.735 8.200 0.945 ;
      RECT 4.210 1.555 4.370 2.205 ;
      RECT 5.040 1.130 5.200 1.390 ;
      RECT 5.040 1.155 6.540 1.365 ;
      RECT 5.550 1.555 5.710 2.205 ;
      RECT 5.550 1.995 9.030 2.205 ;
      RECT 6.380 1.130 6.540 1.390 ;
      RECT 7.210 1.130 7.370 1.390 ;
      RECT 7.210 1.155 10.690 1.365 ;
      RECT 8.040 0.710 8.200 0.970 ;
      RECT 8.870 1.555 9.030 2.205 ;
      RECT 9.700 1.555 9.860 3.045 ;
      RECT 10.530 1.130 10.690 1.390 ;
  END
END n_sum

MACRO n_xor2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN n_xor2 0 0 ;
  SIZE 7.200 BY 5.880 ;
  SYMMETRY X Y ;
  SITE shtick_hv_site ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.380 1.995 1.835 2.205 ;
    END
  END Y
  PIN DN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.745 2.415 4.755 2.625 ;
    END
  END DN
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.895 2.835 5.665 3.045 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.935 2.835 4.705 3.045 ;
    END
  END AN
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.975 1.995 3.745 2.205 ;
    END
  END B
  PIN BN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.375 1.995 6.145 2.205 ;
    END
  END BN
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 1.995 2.785 2.205 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.670 7.200 6.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.210 7.200 0.210 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.380 1.165 0.540 5.005 ;
      RECT 1.210 0.000 1.370 1.765 ;
      RECT 1.210 3.805 1.370 5.880 ;
      RECT 2.040 2.415 2.200 3.905 ;
      RECT 2.870 3.655 3.030 5.880 ;
      RECT 2.900 0.475 3.060 1.755 ;
      RECT 2.900 1.155 6.415 1.365 ;
      RECT 4.595 1.555 4.755 2.625 ;
      RECT 6.255 0.475 6.415 1.755 ;
  END
END n_xor2

MACRO p_and2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN p_and2 0 0 ;
  SIZE 5.760 BY 5.880 ;
  SYMMETRY X Y ;
  SITE shtick_hv_site ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.380 2.415 3.170 2.625 ;
    END
  END Y
  PIN DP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.745 1.995 4.935 2.205 ;
    END
  END DP
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.455 2.415 4.570 2.625 ;
    END
  END AN
  PIN BN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 3.255 3.265 3.465 ;
    END
  END BN
  PIN CLKB
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 2.835 2.305 3.045 ;
    END
  END CLKB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.670 5.760 6.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.210 5.760 0.210 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.380 1.165 0.540 5.005 ;
      RECT 1.210 0.000 1.370 1.715 ;
      RECT 1.210 3.705 1.370 5.880 ;
      RECT 2.040 1.555 2.200 2.205 ;
      RECT 3.880 0.000 4.040 1.815 ;
      RECT 4.775 1.995 4.935 4.985 ;
  END
END p_and2

MACRO p_carry
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN p_carry 0 0 ;
  SIZE 8.160 BY 5.880 ;
  SYMMETRY X Y ;
  SITE shtick_hv_site ;
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.380 2.415 3.170 2.625 ;
    END
  END CO
  PIN DP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.745 1.995 6.595 2.205 ;
    END
  END DP
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.310 2.415 6.230 2.625 ;
    END
  END AN
  PIN BN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.910 3.255 5.400 3.465 ;
    END
  END BN
  PIN CN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.800 1.995 7.585 2.205 ;
    END
  END CN
  PIN CLKB
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 2.835 2.305 3.045 ;
    END
  END CLKB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.670 8.160 6.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.210 8.160 0.210 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.380 1.165 0.540 5.005 ;
      RECT 1.210 0.000 1.370 1.715 ;
      RECT 1.210 3.705 1.370 5.880 ;
      RECT 2.040 1.555 2.200 2.205 ;
      RECT 2.040 3.650 2.200 3.910 ;
      RECT 2.040 3.675 4.935 3.885 ;
      RECT 3.880 0.000 4.040 1.815 ;
      RECT 3.910 4.070 4.070 4.330 ;
      RECT 3.910 4.095 7.425 4.305 ;
      RECT 4.775 3.650 4.935 3.910 ;
      RECT 6.435 1.995 6.595 3.905 ;
      RECT 7.265 4.070 7.425 4.330 ;
  END
END p_carry

MACRO p_or2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN p_or2 0 0 ;
  SIZE 5.760 BY 5.880 ;
  SYMMETRY X Y ;
  SITE shtick_hv_site ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.380 2.415 3.170 2.625 ;
    END
  END Y
  PIN DP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.745 1.995 4.070 2.205 ;
    END
  END DP
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.310 1.995 5.185 2.205 ;
    END
  END AN
  PIN BN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 3.255 3.265 3.465 ;
    END
  END BN
  PIN CLKB
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 2.835 2.305 3.045 ;
    END
  END CLKB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.670 5.760 6.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.210 5.760 0.210 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.380 1.165 0.540 5.005 ;
      RECT 1.210 0.000 1.370 1.715 ;
      RECT 1.210 3.805 1.370 5.880 ;
      RECT 2.040 1.555 2.200 2.205 ;
      RECT 2.040 3.805 2.200 5.145 ;
      RECT 2.040 4.935 4.935 5.145 ;
      RECT 3.880 0.000 4.040 1.815 ;
      RECT 3.910 1.995 4.070 4.405 ;
      RECT 4.775 3.805 4.935 5.145 ;
  END
END p_or2

MACRO p_sum
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN p_sum 0 0 ;
  SIZE 12.480 BY 5.880 ;
  SYMMETRY X Y ;
  SITE shtick_hv_site ;
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.710 2.835 11.810 3.045 ;
    END
  END S
  PIN DP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.210 1.995 11.445 2.205 ;
    END
  END DP
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 2.415 2.785 2.625 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.995 1.005 2.205 ;
    END
  END AN
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.235 2.415 5.155 2.625 ;
    END
  END B
  PIN BN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.405 3.255 4.325 3.465 ;
    END
  END BN
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.815 2.415 7.585 2.625 ;
    END
  END C
  PIN CN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.855 2.415 6.625 2.625 ;
    END
  END CN
  PIN CLKB
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 10.175 2.415 10.945 2.625 ;
    END
  END CLKB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.670 12.480 6.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.210 12.480 0.210 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.380 4.070 0.540 4.330 ;
      RECT 0.380 4.095 3.860 4.305 ;
      RECT 1.210 1.995 1.370 3.905 ;
      RECT 2.040 2.835 2.200 3.905 ;
      RECT 2.040 2.835 5.520 3.045 ;
      RECT 2.870 4.490 3.030 4.750 ;
      RECT 2.870 4.515 7.690 4.725 ;
      RECT 3.700 4.070 3.860 4.330 ;
      RECT 4.530 4.070 4.690 4.330 ;
      RECT 4.530 4.095 6.030 4.305 ;
      RECT 5.360 2.835 5.520 3.905 ;
      RECT 5.870 4.070 6.030 4.330 ;
      RECT 6.700 3.255 6.860 3.905 ;
      RECT 6.700 3.255 10.150 3.465 ;
      RECT 7.530 4.490 7.690 4.750 ;
      RECT 7.595 0.000 7.755 1.815 ;
      RECT 9.955 1.555 10.115 2.205 ;
      RECT 9.990 3.255 10.150 3.905 ;
      RECT 10.820 0.000 10.980 1.715 ;
      RECT 10.820 3.705 10.980 5.880 ;
      RECT 11.650 1.165 11.810 5.005 ;
  END
END p_sum

MACRO p_xor2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN p_xor2 0 0 ;
  SIZE 7.200 BY 5.880 ;
  SYMMETRY X Y ;
  SITE shtick_hv_site ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.380 2.415 3.170 2.625 ;
    END
  END Y
  PIN DP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.745 1.995 4.935 2.205 ;
    END
  END DP
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.140 1.995 6.145 2.205 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.455 2.415 4.570 2.625 ;
    END
  END AN
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 3.255 3.265 3.465 ;
    END
  END B
  PIN BN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.855 2.415 6.625 2.625 ;
    END
  END BN
  PIN CLKB
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 2.835 2.305 3.045 ;
    END
  END CLKB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.670 7.200 6.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.210 7.200 0.210 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.380 1.165 0.540 5.005 ;
      RECT 1.210 0.000 1.370 1.715 ;
      RECT 1.210 3.705 1.370 5.880 ;
      RECT 2.040 1.555 2.200 2.205 ;
      RECT 2.040 3.705 2.200 4.985 ;
      RECT 2.040 4.095 6.595 4.305 ;
      RECT 3.880 0.000 4.040 1.815 ;
      RECT 4.775 1.995 4.935 3.905 ;
      RECT 6.435 3.705 6.595 4.985 ;
  END
END p_xor2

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
      RECT 0.400 0.000 0.560 0.615 ;
      RECT 0.400 5.200 0.560 5.880 ;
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

MACRO tspc_dff
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tspc_dff 0 0 ;
  SIZE 8.640 BY 5.880 ;
  SYMMETRY X Y ;
  SITE shtick_hv_site ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.775 2.415 8.545 2.625 ;
    END
  END Q
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 1.995 1.900 2.205 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 0.745 3.255 4.070 3.465 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.670 8.640 6.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.210 8.640 0.210 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.380 2.835 0.540 4.985 ;
      RECT 0.380 2.835 3.240 3.045 ;
      RECT 1.275 0.000 1.435 1.765 ;
      RECT 2.105 1.165 2.265 3.045 ;
      RECT 2.360 3.655 2.520 5.880 ;
      RECT 2.615 0.475 2.775 2.625 ;
      RECT 2.615 2.415 6.305 2.625 ;
      RECT 4.275 0.000 4.435 1.755 ;
      RECT 4.275 2.415 4.435 4.595 ;
      RECT 4.785 1.165 4.945 2.205 ;
      RECT 4.785 1.995 7.645 2.205 ;
      RECT 5.680 3.705 5.840 5.880 ;
      RECT 6.510 1.995 6.670 4.985 ;
      RECT 6.765 0.000 6.925 1.765 ;
      RECT 7.020 3.725 7.180 5.880 ;
      RECT 7.850 1.165 8.010 5.005 ;
  END
END tspc_dff

MACRO tspc_dffr
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tspc_dffr 0 0 ;
  SIZE 9.120 BY 5.880 ;
  SYMMETRY X Y ;
  SITE shtick_hv_site ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.255 2.415 9.025 2.625 ;
    END
  END Q
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.745 1.995 1.825 2.205 ;
    END
  END D
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 2.415 2.305 2.625 ;
    END
  END RN
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 3.935 1.995 4.705 2.205 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.670 9.120 6.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.210 9.120 0.210 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.380 0.475 0.540 3.045 ;
      RECT 0.380 2.835 3.625 3.045 ;
      RECT 0.380 3.255 0.540 4.985 ;
      RECT 0.380 3.255 2.230 3.465 ;
      RECT 1.210 3.705 1.370 5.880 ;
      RECT 2.040 0.000 2.200 1.755 ;
      RECT 2.070 3.255 2.230 4.985 ;
      RECT 2.935 2.835 3.095 4.985 ;
      RECT 3.000 0.475 3.160 2.625 ;
      RECT 3.000 2.415 6.755 2.625 ;
      RECT 3.895 3.655 4.055 5.880 ;
      RECT 4.725 0.000 4.885 1.755 ;
      RECT 4.725 2.415 4.885 4.595 ;
      RECT 5.235 1.165 5.395 2.205 ;
      RECT 5.235 1.995 8.095 2.205 ;
      RECT 6.130 3.705 6.290 5.880 ;
      RECT 6.960 1.995 7.120 4.985 ;
      RECT 7.215 0.000 7.375 1.765 ;
      RECT 7.470 3.725 7.630 5.880 ;
      RECT 8.300 1.165 8.460 5.005 ;
  END
END tspc_dffr

MACRO tspc_div2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tspc_div2 0 0 ;
  SIZE 9.600 BY 5.880 ;
  SYMMETRY X Y ;
  SITE shtick_hv_site ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.405 1.995 8.545 2.205 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.735 1.995 9.505 2.205 ;
    END
  END QN
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 2.975 1.995 3.745 2.205 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.670 9.600 6.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.210 9.600 0.210 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.380 0.000 0.540 1.765 ;
      RECT 0.380 4.785 0.540 5.880 ;
      RECT 0.795 1.155 5.010 1.365 ;
      RECT 0.795 1.260 0.955 2.230 ;
      RECT 1.210 1.555 1.370 2.625 ;
      RECT 1.210 2.415 4.135 2.625 ;
      RECT 2.105 2.415 2.265 3.905 ;
      RECT 2.615 0.000 2.775 0.675 ;
      RECT 2.615 3.655 2.775 5.880 ;
      RECT 3.445 4.070 3.605 4.330 ;
      RECT 3.445 4.095 6.320 4.305 ;
      RECT 4.340 1.555 4.500 4.305 ;
      RECT 4.850 1.130 5.010 2.625 ;
      RECT 4.850 2.415 7.200 2.625 ;
      RECT 5.745 2.415 5.905 3.905 ;
      RECT 6.160 3.230 6.320 4.200 ;
      RECT 6.575 0.000 6.735 1.765 ;
      RECT 6.575 4.785 6.735 5.880 ;
      RECT 7.405 1.165 7.565 5.005 ;
      RECT 7.915 0.000 8.075 1.765 ;
      RECT 7.915 4.485 8.075 5.880 ;
      RECT 8.745 1.165 8.905 5.005 ;
  END
END tspc_div2

MACRO tspc_div23
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tspc_div23 0 0 ;
  SIZE 20.640 BY 5.880 ;
  SYMMETRY X Y ;
  SITE shtick_hv_site ;
  PIN CLKOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 3.255 1.835 3.465 ;
    END
  END CLKOUT
  PIN MODOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.680 2.415 10.645 2.625 ;
    END
  END MODOUT
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 3.455 1.995 4.225 2.205 ;
    END
  END CLK
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.215 2.835 9.985 3.045 ;
    END
  END P
  PIN MODIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.745 1.995 1.825 2.205 ;
    END
  END MODIN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 5.670 20.640 6.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.210 20.640 0.210 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.380 1.555 0.540 2.625 ;
      RECT 0.380 2.415 4.900 2.625 ;
      RECT 0.380 2.835 0.540 3.905 ;
      RECT 0.380 2.835 2.200 3.045 ;
      RECT 1.210 4.785 1.370 5.880 ;
      RECT 1.625 3.230 1.785 4.200 ;
      RECT 1.625 4.095 19.885 4.305 ;
      RECT 2.040 0.000 2.200 0.675 ;
      RECT 2.040 2.835 2.200 3.905 ;
      RECT 2.870 2.415 3.030 3.905 ;
      RECT 3.380 4.545 3.540 5.880 ;
      RECT 3.795 1.155 17.235 1.365 ;
      RECT 3.795 1.260 3.955 2.230 ;
      RECT 4.210 2.835 4.370 3.905 ;
      RECT 4.210 2.835 7.135 3.045 ;
      RECT 5.105 1.555 5.265 3.045 ;
      RECT 5.615 0.000 5.775 0.915 ;
      RECT 6.030 1.260 6.190 2.230 ;
      RECT 6.510 4.785 6.670 5.880 ;
      RECT 7.340 1.555 7.500 3.905 ;
      RECT 7.340 1.995 8.475 2.205 ;
      RECT 7.850 0.000 8.010 0.915 ;
      RECT 7.850 4.485 8.010 5.880 ;
      RECT 8.680 1.555 8.840 3.905 ;
      RECT 9.190 1.555 9.350 2.205 ;
      RECT 9.190 1.995 12.815 2.205 ;
      RECT 9.190 3.255 9.350 3.905 ;
      RECT 9.190 3.255 11.010 3.465 ;
      RECT 10.020 4.805 10.180 5.880 ;
      RECT 10.850 0.000 11.010 0.915 ;
      RECT 10.850 3.255 11.010 3.905 ;
      RECT 11.265 3.230 11.425 4.200 ;
      RECT 11.680 1.555 11.840 3.905 ;
      RECT 12.190 0.000 12.350 0.915 ;
      RECT 12.190 4.785 12.350 5.880 ;
      RECT 13.020 1.555 13.180 2.625 ;
      RECT 13.020 2.415 15.945 2.625 ;
      RECT 13.915 2.415 14.075 3.905 ;
      RECT 14.425 0.000 14.585 0.675 ;
      RECT 14.425 4.545 14.585 5.880 ;
      RECT 14.840 1.260 15.000 2.230 ;
      RECT 15.255 2.835 15.415 3.905 ;
      RECT 15.255 2.835 18.180 3.045 ;
      RECT 16.150 1.555 16.310 3.045 ;
      RECT 16.660 0.000 16.820 0.915 ;
      RECT 17.075 1.260 17.235 2.230 ;
      RECT 17.555 4.785 17.715 5.880 ;
      RECT 18.385 1.555 18.545 3.905 ;
      RECT 18.385 1.995 19.520 2.205 ;
      RECT 18.895 0.000 19.055 0.915 ;
      RECT 18.895 4.070 19.055 4.330 ;
      RECT 19.725 1.555 19.885 4.305 ;
      RECT 19.725 4.485 19.885 5.880 ;
  END
END tspc_div23

END LIBRARY
