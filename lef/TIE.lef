VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO TIE
  CLASS CORE ;
  FOREIGN TIE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.315 1.550 0.605 1.840 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.235 0.505 1.525 0.795 ;
    END
  END LO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.840 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.840 0.085 ;
        RECT 0.000 2.635 1.840 2.805 ;
        RECT 0.295 1.075 0.625 1.245 ;
        RECT 0.375 -0.085 0.545 0.235 ;
        RECT 0.375 0.235 0.545 0.655 ;
        RECT 0.375 1.075 0.545 1.780 ;
        RECT 0.375 1.610 0.920 1.780 ;
        RECT 0.755 0.360 1.085 0.530 ;
        RECT 0.755 1.610 1.085 1.780 ;
        RECT 0.920 0.360 1.465 0.530 ;
        RECT 1.215 1.075 1.545 1.245 ;
        RECT 1.295 0.360 1.465 1.245 ;
        RECT 1.295 1.485 1.465 1.905 ;
        RECT 1.295 1.905 1.465 2.805 ;
  END
END TIE

END LIBRARY
