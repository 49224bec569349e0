# c2_x1: written by `python -m wisp_rail lef` from the drawn cell; edit the layout, not this
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO c2_x1
  CLASS CORE ;
  FOREIGN c2_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.510 1.080 1.840 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.280 1.080 2.615 1.275 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.180 0.330 3.595 2.115 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.870 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      POLYGON 3.680 0.085 2.850 0.085 2.850 0.580 2.520 0.580 2.520 0.085 1.840 0.085 1.840 0.580 1.510 0.580 1.510 0.085 0.000 0.085 0.000 -0.085 3.680 -0.085 ;
      POLYGON 0.000 2.635 1.510 2.635 1.510 1.865 1.840 1.865 1.840 2.635 2.520 2.635 2.520 1.865 2.850 1.865 2.850 2.635 3.680 2.635 3.680 2.805 0.000 2.805 ;
      RECT 0.115 0.410 0.445 0.595 ;
      POLYGON 0.115 1.865 1.170 1.865 1.170 1.525 2.270 1.525 2.270 1.695 1.340 1.695 1.340 2.035 0.115 2.035 ;
      RECT 0.410 0.795 0.580 1.330 ;
      POLYGON 0.670 1.525 0.750 1.525 0.750 0.330 0.920 0.330 0.920 1.525 1.000 1.525 1.000 1.695 0.670 1.695 ;
      RECT 2.020 0.330 2.190 0.660 ;
      RECT 2.840 1.000 3.010 1.645 ;
    LAYER met1 ;
      POLYGON 1.920 0.625 1.920 0.580 0.465 0.580 0.465 0.625 0.095 0.625 0.095 0.395 0.465 0.395 0.465 0.440 1.920 0.440 1.920 0.395 2.290 0.395 2.290 0.625 ;
      POLYGON 3.150 1.035 3.150 0.920 0.680 0.920 0.680 0.995 0.310 0.995 0.310 0.765 0.680 0.765 0.680 0.780 3.150 0.780 3.150 0.665 3.380 0.665 3.380 1.035 ;
      POLYGON 2.810 1.715 2.810 1.600 0.950 1.600 0.950 1.715 0.720 1.715 0.720 1.345 0.950 1.345 0.950 1.460 2.810 1.460 2.810 1.345 3.040 1.345 3.040 1.715 ;
  END
END c2_x1

END LIBRARY
