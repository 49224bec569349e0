# dl_xor2_x1: written by `python -m wisp_rail lef` from the drawn cell; edit the layout, not this
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dl_xor2_x1
  CLASS CORE ;
  FOREIGN dl_xor2_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.040 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.275 1.000 2.615 1.330 ;
      LAYER met1 ;
        RECT 2.175 2.140 9.015 2.280 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.835 1.000 3.075 1.330 ;
      LAYER met1 ;
        RECT 2.735 1.800 8.335 1.940 ;
    END
  END A1
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 1.000 3.625 1.330 ;
      LAYER met1 ;
        RECT 3.685 1.460 5.465 1.600 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.285 1.000 4.455 1.330 ;
    END
  END B1
  PIN Y0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 10.635 2.125 10.895 2.295 ;
    END
  END Y0
  PIN Y1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.425 0.370 0.595 ;
    END
  END Y1
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 11.040 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 11.040 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 11.230 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 11.040 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      POLYGON 11.040 0.085 10.390 0.085 10.390 0.580 10.060 0.580 10.060 0.085 5.445 0.085 5.445 0.580 5.115 0.580 5.115 0.085 3.955 0.085 3.955 0.580 3.625 0.580 3.625 0.085 2.775 0.085 2.775 0.580 2.445 0.580 2.445 0.085 0.945 0.085 0.945 0.580 0.615 0.580 0.615 0.085 0.000 0.085 0.000 -0.085 11.040 -0.085 ;
      POLYGON 0.000 2.635 0.820 2.635 0.820 1.785 0.990 1.785 0.990 2.635 4.295 2.635 4.295 1.785 4.465 1.785 4.465 2.635 9.860 2.635 9.860 1.870 10.030 1.870 10.030 2.635 11.040 2.635 11.040 2.805 0.000 2.805 ;
      RECT 0.200 0.330 0.370 0.425 ;
      RECT 0.200 0.595 0.370 2.115 ;
      POLYGON 1.935 2.115 1.935 2.035 1.255 2.035 1.255 1.250 0.710 1.250 0.710 1.330 0.540 1.330 0.540 1.000 0.710 1.000 0.710 1.080 1.255 1.080 1.255 0.330 1.425 0.330 1.425 1.865 1.935 1.865 1.935 1.785 2.105 1.785 2.105 2.115 ;
      RECT 1.595 1.000 1.885 1.330 ;
      RECT 1.935 0.330 2.105 0.660 ;
      RECT 2.275 1.330 2.445 2.295 ;
      RECT 2.835 1.330 3.005 1.955 ;
      RECT 3.115 0.330 3.285 0.660 ;
      POLYGON 3.625 1.445 3.955 1.445 3.955 1.670 3.455 1.670 3.455 1.330 3.625 1.330 ;
      RECT 4.170 0.330 4.340 0.660 ;
      POLYGON 4.730 0.330 4.900 0.330 4.900 2.125 7.045 2.125 7.045 0.330 7.215 0.330 7.215 2.295 4.730 2.295 ;
      POLYGON 5.195 1.445 5.445 1.445 5.445 1.000 5.615 1.000 5.615 1.670 5.195 1.670 ;
      RECT 5.785 0.330 5.955 1.275 ;
      POLYGON 6.245 1.445 6.365 1.445 6.365 0.330 6.535 0.330 6.535 1.670 6.245 1.670 ;
      RECT 6.705 1.000 6.875 1.955 ;
      RECT 7.385 1.000 7.555 2.295 ;
      RECT 7.725 0.330 7.895 0.935 ;
      RECT 8.065 1.000 8.235 1.955 ;
      RECT 8.405 0.330 8.575 1.275 ;
      RECT 8.745 1.000 8.915 2.295 ;
      RECT 9.085 0.330 9.255 2.115 ;
      POLYGON 10.635 2.125 10.635 1.670 9.425 1.670 9.425 1.000 9.595 1.000 9.595 1.500 10.635 1.500 10.635 0.330 10.805 0.330 10.805 2.125 ;
      RECT 9.580 0.330 9.750 0.660 ;
      RECT 10.295 0.765 10.465 1.330 ;
    LAYER met1 ;
      POLYGON 1.615 1.305 1.615 1.260 0.470 1.260 0.470 1.305 0.100 1.305 0.100 1.075 0.470 1.075 0.470 1.120 1.615 1.120 1.615 1.075 1.985 1.075 1.985 1.305 ;
      POLYGON 7.625 0.965 7.625 0.920 1.525 0.920 1.525 0.965 1.155 0.965 1.155 0.735 1.525 0.735 1.525 0.780 7.625 0.780 7.625 0.735 7.995 0.735 7.995 0.965 ;
      POLYGON 9.480 0.625 9.480 0.580 4.440 0.580 4.440 0.625 4.070 0.625 4.070 0.580 3.385 0.580 3.385 0.625 3.015 0.625 3.015 0.580 2.205 0.580 2.205 0.625 1.835 0.625 1.835 0.395 2.205 0.395 2.205 0.440 3.015 0.440 3.015 0.395 3.385 0.395 3.385 0.440 4.070 0.440 4.070 0.395 4.440 0.395 4.440 0.440 9.480 0.440 9.480 0.395 9.850 0.395 9.850 0.625 ;
      POLYGON 2.175 2.280 2.545 2.280 2.545 2.325 2.175 2.325 2.175 2.095 2.545 2.095 2.545 2.140 7.285 2.140 7.285 2.095 7.655 2.095 7.655 2.140 8.645 2.140 8.645 2.095 9.015 2.095 9.015 2.140 2.175 2.140 ;
      RECT 2.735 1.755 3.105 1.800 ;
      RECT 2.735 1.940 3.105 1.985 ;
      POLYGON 3.685 1.600 4.055 1.600 4.055 1.645 3.685 1.645 3.685 1.415 4.055 1.415 4.055 1.460 5.095 1.460 5.095 1.415 5.465 1.415 5.465 1.460 3.685 1.460 ;
      RECT 5.095 1.600 5.465 1.645 ;
      POLYGON 8.305 1.305 8.305 1.260 6.055 1.260 6.055 1.305 5.685 1.305 5.685 1.075 6.055 1.075 6.055 1.120 8.305 1.120 8.305 1.075 8.675 1.075 8.675 1.305 ;
      POLYGON 8.985 1.645 8.985 1.600 6.515 1.600 6.515 1.645 6.145 1.645 6.145 1.415 6.515 1.415 6.515 1.460 8.985 1.460 8.985 1.415 9.355 1.415 9.355 1.645 ;
      RECT 6.605 1.755 6.975 1.800 ;
      POLYGON 8.335 1.985 7.965 1.985 7.965 1.940 6.975 1.940 6.975 1.985 6.605 1.985 6.605 1.940 8.335 1.940 ;
      RECT 7.285 2.280 7.655 2.325 ;
      RECT 7.965 1.755 8.335 1.800 ;
      RECT 8.645 2.280 9.015 2.325 ;
      POLYGON 10.195 0.965 10.195 0.920 9.355 0.920 9.355 0.965 8.985 0.965 8.985 0.735 9.355 0.735 9.355 0.780 10.195 0.780 10.195 0.735 10.565 0.735 10.565 0.965 ;
  END
END dl_xor2_x1

END LIBRARY
