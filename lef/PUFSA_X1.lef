VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO PUFSA_X1
  CLASS CORE ;
  FOREIGN PUFSA_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 17.480 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.315 1.015 0.605 1.305 ;
    END
  END CLK
  PIN PRE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 14.115 1.015 14.405 1.305 ;
    END
  END PRE_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 15.035 0.600 17.165 0.860 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 15.955 1.460 16.705 1.720 ;
    END
  END QB
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 17.480 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 17.480 2.960 ;
        RECT 2.155 1.015 2.445 2.720 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 17.480 0.085 ;
        RECT 0.000 2.635 17.480 2.805 ;
        RECT 0.295 1.075 0.625 1.245 ;
        RECT 0.835 -0.085 1.005 0.235 ;
        RECT 0.835 0.235 1.005 0.655 ;
        RECT 1.295 0.280 1.465 0.610 ;
        RECT 1.755 -0.085 1.925 0.235 ;
        RECT 1.755 0.235 1.925 0.655 ;
        RECT 2.215 0.995 2.385 2.805 ;
        RECT 3.055 1.075 3.385 1.245 ;
        RECT 3.135 0.280 3.305 0.610 ;
        RECT 3.135 1.485 3.305 1.905 ;
        RECT 3.135 1.905 3.305 2.805 ;
        RECT 3.595 0.280 3.765 0.610 ;
        RECT 3.595 1.485 3.765 1.905 ;
        RECT 3.595 1.905 3.765 2.805 ;
        RECT 3.975 0.360 4.305 0.530 ;
        RECT 3.975 1.610 4.305 1.780 ;
        RECT 4.055 0.530 4.225 1.610 ;
        RECT 4.515 0.280 4.685 0.610 ;
        RECT 4.515 1.485 4.685 1.905 ;
        RECT 4.515 1.905 4.685 2.805 ;
        RECT 4.895 0.360 5.225 0.530 ;
        RECT 4.895 1.610 5.225 1.780 ;
        RECT 4.975 0.530 5.145 1.610 ;
        RECT 4.975 1.610 5.145 2.295 ;
        RECT 5.435 0.280 5.605 0.610 ;
        RECT 5.435 1.485 5.605 1.905 ;
        RECT 5.435 1.905 5.605 2.805 ;
        RECT 5.815 1.075 6.145 1.245 ;
        RECT 5.895 0.280 6.065 0.610 ;
        RECT 5.895 1.485 6.065 1.905 ;
        RECT 5.895 1.905 6.065 2.805 ;
        RECT 6.735 1.075 7.065 1.245 ;
        RECT 6.815 0.280 6.985 0.610 ;
        RECT 6.815 1.485 6.985 1.905 ;
        RECT 6.815 1.905 6.985 2.805 ;
        RECT 7.275 0.280 7.445 0.610 ;
        RECT 7.275 1.485 7.445 1.905 ;
        RECT 7.275 1.905 7.445 2.805 ;
        RECT 7.655 0.360 7.985 0.530 ;
        RECT 7.655 1.610 7.985 1.780 ;
        RECT 7.735 0.530 7.905 1.610 ;
        RECT 8.195 0.280 8.365 0.610 ;
        RECT 8.195 1.485 8.365 1.905 ;
        RECT 8.195 1.905 8.365 2.805 ;
        RECT 8.575 0.360 8.905 0.530 ;
        RECT 8.575 1.610 8.905 1.780 ;
        RECT 8.655 0.530 8.825 1.610 ;
        RECT 8.655 1.610 8.825 2.295 ;
        RECT 9.115 0.280 9.285 0.610 ;
        RECT 9.115 1.485 9.285 1.905 ;
        RECT 9.115 1.905 9.285 2.805 ;
        RECT 9.495 1.075 9.825 1.245 ;
        RECT 9.575 0.280 9.745 0.610 ;
        RECT 9.575 1.485 9.745 1.905 ;
        RECT 9.575 1.905 9.745 2.805 ;
        RECT 10.415 1.075 10.745 1.245 ;
        RECT 10.955 1.485 11.125 1.905 ;
        RECT 10.955 1.905 11.125 2.805 ;
        RECT 11.335 1.610 11.665 1.780 ;
        RECT 11.415 1.610 11.585 2.295 ;
        RECT 11.875 1.485 12.045 1.905 ;
        RECT 11.875 1.905 12.045 2.805 ;
        RECT 12.795 1.485 12.965 1.905 ;
        RECT 12.795 1.905 12.965 2.805 ;
        RECT 13.175 1.610 13.505 1.780 ;
        RECT 13.255 1.610 13.425 2.295 ;
        RECT 13.715 1.485 13.885 1.905 ;
        RECT 13.715 1.905 13.885 2.805 ;
        RECT 14.095 1.075 14.425 1.245 ;
        RECT 15.095 0.645 15.265 2.295 ;
        RECT 16.015 0.645 16.185 2.295 ;
      LAYER met1 ;
        RECT 1.235 0.380 9.805 0.640 ;
        RECT 3.075 1.015 3.365 2.340 ;
        RECT 3.075 2.080 6.125 2.340 ;
        RECT 3.995 1.565 6.585 1.825 ;
        RECT 5.360 2.080 5.680 2.340 ;
        RECT 5.835 1.015 6.125 1.825 ;
        RECT 6.295 1.565 6.585 1.825 ;
        RECT 6.295 1.565 6.585 2.340 ;
        RECT 6.295 2.080 6.585 2.340 ;
        RECT 6.295 2.080 12.105 2.340 ;
        RECT 6.755 1.015 7.045 2.340 ;
        RECT 7.200 1.565 7.520 1.825 ;
        RECT 7.215 1.565 12.565 1.825 ;
        RECT 9.515 1.015 9.805 1.825 ;
        RECT 10.435 1.015 10.725 1.305 ;
        RECT 10.880 2.080 11.200 2.340 ;
        RECT 12.275 1.565 12.565 1.825 ;
        RECT 12.275 1.565 12.565 2.340 ;
        RECT 12.275 2.080 12.565 2.340 ;
        RECT 12.275 2.080 16.245 2.340 ;
        RECT 12.720 1.565 13.040 1.825 ;
        RECT 12.735 1.565 15.325 1.825 ;
      LAYER met2 ;
        RECT 5.360 1.535 5.680 2.370 ;
        RECT 5.360 1.535 7.520 1.855 ;
        RECT 10.880 1.535 11.200 2.370 ;
        RECT 10.880 1.535 13.040 1.855 ;
  END
END PUFSA_X1

END LIBRARY
