VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO OBUF_X2
  CLASS CORE ;
  FOREIGN OBUF_X2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.995 1.015 4.285 1.305 ;
    END
  END A
  PIN AB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.075 1.015 3.365 1.305 ;
    END
  END AB
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.360 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 7.360 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.755 1.015 7.045 1.305 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 7.360 0.085 ;
        RECT 0.000 2.635 7.360 2.805 ;
        RECT 0.295 0.365 0.625 0.535 ;
        RECT 0.295 1.550 0.625 2.080 ;
        RECT 0.375 0.535 0.545 1.550 ;
        RECT 0.375 1.075 1.465 1.245 ;
        RECT 0.835 -0.085 1.005 0.235 ;
        RECT 0.835 0.235 1.005 0.670 ;
        RECT 0.835 1.470 1.005 2.160 ;
        RECT 0.835 2.150 1.005 2.805 ;
        RECT 1.215 0.365 1.545 0.535 ;
        RECT 1.215 1.550 1.545 2.080 ;
        RECT 1.295 0.535 1.465 1.550 ;
        RECT 1.675 1.075 2.005 1.245 ;
        RECT 1.755 -0.085 1.925 0.235 ;
        RECT 1.755 0.235 1.925 0.670 ;
        RECT 1.755 1.075 2.845 1.245 ;
        RECT 1.755 1.470 1.925 2.160 ;
        RECT 1.755 2.150 1.925 2.805 ;
        RECT 2.595 0.360 2.925 0.530 ;
        RECT 2.595 1.540 2.925 2.070 ;
        RECT 2.675 0.530 2.845 1.540 ;
        RECT 3.055 1.075 3.385 1.245 ;
        RECT 3.135 -0.085 3.305 0.235 ;
        RECT 3.135 0.235 3.305 0.655 ;
        RECT 3.135 1.460 3.305 2.150 ;
        RECT 3.135 2.125 3.305 2.805 ;
        RECT 3.975 1.075 4.305 1.245 ;
        RECT 4.055 -0.085 4.225 0.235 ;
        RECT 4.055 0.235 4.225 0.655 ;
        RECT 4.055 1.460 4.225 2.150 ;
        RECT 4.055 2.125 4.225 2.805 ;
        RECT 4.435 0.360 4.765 0.530 ;
        RECT 4.435 1.540 4.765 2.070 ;
        RECT 4.515 0.530 4.685 1.540 ;
        RECT 4.515 1.075 5.605 1.245 ;
        RECT 5.355 1.075 5.685 1.245 ;
        RECT 5.435 -0.085 5.605 0.235 ;
        RECT 5.435 0.235 5.605 0.670 ;
        RECT 5.435 1.470 5.605 2.160 ;
        RECT 5.435 2.150 5.605 2.805 ;
        RECT 5.815 0.365 6.145 0.535 ;
        RECT 5.815 1.550 6.145 2.080 ;
        RECT 5.895 0.535 6.065 1.550 ;
        RECT 5.895 1.075 6.985 1.245 ;
        RECT 6.355 -0.085 6.525 0.235 ;
        RECT 6.355 0.235 6.525 0.670 ;
        RECT 6.355 1.470 6.525 2.160 ;
        RECT 6.355 2.150 6.525 2.805 ;
        RECT 6.735 0.365 7.065 0.535 ;
        RECT 6.735 1.550 7.065 2.080 ;
        RECT 6.815 0.535 6.985 1.550 ;
      LAYER met1 ;
        RECT 0.315 1.015 0.605 1.305 ;
  END
END OBUF_X2

END LIBRARY
