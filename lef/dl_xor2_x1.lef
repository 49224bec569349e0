# dl_xor2_x1: written by `python -m wisp_rail lef` from the drawn cell; edit the layout, not this
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dl_xor2_x1
  CLASS CORE ;
  FOREIGN dl_xor2_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.960 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.995 2.620 1.325 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 0.995 3.120 1.325 ;
    END
  END A1
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 0.995 3.800 1.325 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.405 0.995 4.915 1.325 ;
    END
  END B1
  PIN Y0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.185 2.125 11.525 2.295 ;
    END
  END Y0
  PIN Y1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.425 0.365 0.595 ;
    END
  END Y1
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 11.960 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 11.960 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 12.150 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 11.960 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      POLYGON 11.960 0.085 10.970 0.085 10.970 0.585 10.800 0.585 10.800 0.085 5.845 0.085 5.845 0.585 5.675 0.585 5.675 0.085 4.140 0.085 4.140 0.585 3.970 0.585 3.970 0.085 2.870 0.085 2.870 0.585 2.700 0.585 2.700 0.085 0.920 0.085 0.920 0.585 0.750 0.585 0.750 0.085 0.000 0.085 0.000 -0.085 11.960 -0.085 ;
      POLYGON 0.000 2.635 0.875 2.635 0.875 1.785 1.045 1.785 1.045 2.635 4.650 2.635 4.650 1.785 4.820 1.785 4.820 2.635 10.520 2.635 10.520 1.870 10.690 1.870 10.690 2.635 11.960 2.635 11.960 2.805 0.000 2.805 ;
      RECT 0.195 0.255 0.365 0.425 ;
      RECT 0.195 0.595 0.365 2.115 ;
      POLYGON 2.110 2.115 2.110 2.035 1.310 2.035 1.310 1.245 0.705 1.245 0.705 1.325 0.535 1.325 0.535 0.995 0.705 0.995 0.705 1.075 1.310 1.075 1.310 0.255 1.480 0.255 1.480 1.865 2.110 1.865 2.110 1.785 2.280 1.785 2.280 2.115 ;
      RECT 1.770 0.995 1.940 1.325 ;
      RECT 2.110 0.255 2.280 0.595 ;
      RECT 2.450 1.325 2.620 2.295 ;
      RECT 2.950 1.325 3.120 1.955 ;
      RECT 3.290 0.255 3.460 0.595 ;
      POLYGON 3.630 1.325 3.800 1.325 3.800 1.445 4.140 1.445 4.140 1.665 3.630 1.665 ;
      RECT 4.525 0.255 4.695 0.595 ;
      POLYGON 5.085 2.295 5.085 0.255 5.255 0.255 5.255 2.125 7.645 2.125 7.645 0.255 7.815 0.255 7.815 2.295 ;
      RECT 5.925 0.995 6.095 1.615 ;
      RECT 6.385 0.255 6.555 1.275 ;
      POLYGON 6.845 1.445 6.965 1.445 6.965 0.255 7.135 0.255 7.135 1.665 6.845 1.665 ;
      RECT 7.305 0.995 7.475 1.955 ;
      RECT 7.985 0.995 8.155 2.295 ;
      RECT 8.325 0.255 8.495 0.935 ;
      RECT 8.665 0.995 8.835 1.955 ;
      RECT 9.005 0.255 9.175 1.275 ;
      RECT 9.345 0.995 9.515 2.295 ;
      RECT 9.685 0.255 9.855 2.115 ;
      POLYGON 11.525 0.255 11.525 2.125 11.355 2.125 11.355 1.665 10.025 1.665 10.025 0.995 10.195 0.995 10.195 1.495 11.355 1.495 11.355 0.255 ;
      RECT 10.240 0.255 10.410 0.595 ;
      RECT 11.015 0.765 11.185 1.325 ;
    LAYER met1 ;
      POLYGON 1.670 1.305 1.670 1.260 0.465 1.260 0.465 1.305 0.095 1.305 0.095 1.075 0.465 1.075 0.465 1.120 1.670 1.120 1.670 1.075 2.040 1.075 2.040 1.305 ;
      POLYGON 8.225 0.965 8.225 0.920 1.580 0.920 1.580 0.965 1.210 0.965 1.210 0.735 1.580 0.735 1.580 0.780 8.225 0.780 8.225 0.735 8.595 0.735 8.595 0.965 ;
      POLYGON 10.140 0.625 10.140 0.580 4.795 0.580 4.795 0.625 4.425 0.625 4.425 0.580 3.560 0.580 3.560 0.625 3.190 0.625 3.190 0.580 2.380 0.580 2.380 0.625 2.010 0.625 2.010 0.395 2.380 0.395 2.380 0.440 3.190 0.440 3.190 0.395 3.560 0.395 3.560 0.440 4.425 0.440 4.425 0.395 4.795 0.395 4.795 0.440 10.140 0.440 10.140 0.395 10.510 0.395 10.510 0.625 ;
      POLYGON 9.245 2.325 9.245 2.280 8.255 2.280 8.255 2.325 7.885 2.325 7.885 2.280 2.720 2.280 2.720 2.325 2.350 2.325 2.350 2.095 2.720 2.095 2.720 2.140 7.885 2.140 7.885 2.095 8.255 2.095 8.255 2.140 9.245 2.140 9.245 2.095 9.615 2.095 9.615 2.325 ;
      POLYGON 8.565 1.985 8.565 1.940 7.575 1.940 7.575 1.985 7.205 1.985 7.205 1.940 3.220 1.940 3.220 1.985 2.850 1.985 2.850 1.755 3.220 1.755 3.220 1.800 7.205 1.800 7.205 1.755 7.575 1.755 7.575 1.800 8.565 1.800 8.565 1.755 8.935 1.755 8.935 1.985 ;
      POLYGON 5.825 1.645 5.825 1.600 4.240 1.600 4.240 1.645 3.870 1.645 3.870 1.415 4.240 1.415 4.240 1.460 5.825 1.460 5.825 1.415 6.195 1.415 6.195 1.645 ;
      POLYGON 8.905 1.305 8.905 1.260 6.655 1.260 6.655 1.305 6.285 1.305 6.285 1.075 6.655 1.075 6.655 1.120 8.905 1.120 8.905 1.075 9.275 1.075 9.275 1.305 ;
      POLYGON 9.585 1.645 9.585 1.600 7.115 1.600 7.115 1.645 6.745 1.645 6.745 1.415 7.115 1.415 7.115 1.460 9.585 1.460 9.585 1.415 9.955 1.415 9.955 1.645 ;
      POLYGON 10.915 0.965 10.915 0.920 9.955 0.920 9.955 0.965 9.585 0.965 9.585 0.735 9.955 0.735 9.955 0.780 10.915 0.780 10.915 0.735 11.285 0.735 11.285 0.965 ;
  END
END dl_xor2_x1

END LIBRARY
