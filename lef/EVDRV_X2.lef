VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO EVDRV_X2
  CLASS CORE ;
  FOREIGN EVDRV_X2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.315 1.015 0.605 1.305 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.075 1.015 3.365 1.305 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 3.680 0.085 ;
        RECT 0.000 2.635 3.680 2.805 ;
        RECT 0.295 1.075 0.625 1.245 ;
        RECT 0.375 -0.085 0.545 0.235 ;
        RECT 0.375 0.235 0.545 0.655 ;
        RECT 0.375 1.460 0.545 2.150 ;
        RECT 0.375 2.125 0.545 2.805 ;
        RECT 0.755 0.360 1.085 0.530 ;
        RECT 0.755 1.540 1.085 2.070 ;
        RECT 0.835 0.530 1.005 1.540 ;
        RECT 0.835 1.075 1.925 1.245 ;
        RECT 1.675 1.075 2.005 1.245 ;
        RECT 1.755 -0.085 1.925 0.235 ;
        RECT 1.755 0.235 1.925 0.670 ;
        RECT 1.755 1.470 1.925 2.160 ;
        RECT 1.755 2.150 1.925 2.805 ;
        RECT 2.135 0.365 2.465 0.535 ;
        RECT 2.135 1.550 2.465 2.080 ;
        RECT 2.215 0.535 2.385 1.550 ;
        RECT 2.215 1.075 3.305 1.245 ;
        RECT 2.675 -0.085 2.845 0.235 ;
        RECT 2.675 0.235 2.845 0.670 ;
        RECT 2.675 1.470 2.845 2.160 ;
        RECT 2.675 2.150 2.845 2.805 ;
        RECT 3.055 0.365 3.385 0.535 ;
        RECT 3.055 1.550 3.385 2.080 ;
        RECT 3.135 0.535 3.305 1.550 ;
  END
END EVDRV_X2

END LIBRARY
