# iso_spc_x1: written by `python -m wisp_rail lef` from the drawn cell; edit the layout, not this
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO iso_spc_x1
  CLASS CORE ;
  FOREIGN iso_spc_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.980 1.330 0.605 1.330 0.605 0.425 0.775 0.425 0.775 1.000 0.980 1.000 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 4.080 1.330 4.080 1.000 4.285 1.000 4.285 0.425 4.455 0.425 4.455 1.330 ;
    END
  END A1
  PIN ISO
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.640 0.765 5.835 2.295 ;
    END
  END ISO
  PIN Y0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 1.525 2.295 1.525 1.785 1.985 1.785 1.985 0.330 2.155 0.330 2.155 2.295 ;
    END
  END Y0
  PIN Y1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 3.535 2.295 2.905 2.295 2.905 0.330 3.075 0.330 3.075 1.785 3.535 1.785 ;
    END
  END Y1
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.980 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 6.170 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 5.980 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      POLYGON 5.980 0.085 5.025 0.085 5.025 0.580 4.695 0.580 4.695 0.085 3.505 0.085 3.505 0.680 3.335 0.680 3.335 0.085 2.695 0.085 2.695 0.580 2.365 0.580 2.365 0.085 1.725 0.085 1.725 0.680 1.555 0.680 1.555 0.085 0.425 0.085 0.425 0.600 0.095 0.600 0.095 0.085 0.000 0.085 0.000 -0.085 5.980 -0.085 ;
      POLYGON 0.000 2.635 0.175 2.635 0.175 1.840 0.345 1.840 0.345 2.635 1.035 2.635 1.035 1.840 1.205 1.840 1.205 2.635 2.445 2.635 2.445 1.840 2.615 1.840 2.615 2.635 3.855 2.635 3.855 1.840 4.025 1.840 4.025 2.635 4.775 2.635 4.775 1.840 4.945 1.840 4.945 2.635 5.980 2.635 5.980 2.805 0.000 2.805 ;
      POLYGON 0.175 1.445 0.265 1.445 0.265 1.000 0.435 1.000 0.435 1.615 0.175 1.615 ;
      POLYGON 1.815 1.000 1.815 1.330 1.320 1.330 1.320 1.670 0.775 1.670 0.775 2.170 0.605 2.170 0.605 1.500 1.150 1.500 1.150 0.680 1.035 0.680 1.035 0.350 1.320 0.350 1.320 1.000 ;
      RECT 2.445 0.765 2.615 1.330 ;
      POLYGON 4.455 1.500 4.455 2.170 4.285 2.170 4.285 1.670 3.740 1.670 3.740 1.330 3.245 1.330 3.245 1.000 3.740 1.000 3.740 0.350 4.025 0.350 4.025 0.680 3.910 0.680 3.910 1.500 ;
      POLYGON 5.260 2.170 5.260 1.330 4.945 1.330 4.945 1.615 4.775 1.615 4.775 1.330 4.625 1.330 4.625 1.000 5.260 1.000 5.260 0.350 5.430 0.350 5.430 2.170 ;
    LAYER met1 ;
      POLYGON 4.675 1.645 4.675 1.600 0.445 1.600 0.445 1.645 0.075 1.645 0.075 1.415 0.445 1.415 0.445 1.460 4.675 1.460 4.675 1.415 5.045 1.415 5.045 1.645 ;
      POLYGON 5.540 0.965 5.540 0.920 2.715 0.920 2.715 0.965 2.345 0.965 2.345 0.735 2.715 0.735 2.715 0.780 5.540 0.780 5.540 0.735 5.910 0.735 5.910 0.965 ;
  END
END iso_spc_x1

END LIBRARY
