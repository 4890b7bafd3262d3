VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO PUFCC_X1
  CLASS CORE ;
  FOREIGN PUFCC_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 15.180 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN EQ
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 14.575 1.015 14.865 1.305 ;
    END
  END EQ
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 10.420 0.380 10.740 0.640 ;
        RECT 10.435 0.380 14.405 0.640 ;
    END
  END Q
  PIN QB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.440 0.380 4.760 0.640 ;
        RECT 4.455 0.380 10.265 0.640 ;
        RECT 6.755 0.380 7.045 1.305 ;
        RECT 9.975 0.380 10.265 0.640 ;
        RECT 9.975 0.380 10.265 2.340 ;
        RECT 9.975 2.080 10.265 2.340 ;
        RECT 9.975 2.080 13.945 2.340 ;
    END
  END QB
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 15.180 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 15.180 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 15.180 0.085 ;
        RECT 0.000 2.635 15.180 2.805 ;
        RECT 0.295 1.075 0.625 1.245 ;
        RECT 0.375 -0.085 0.545 0.235 ;
        RECT 0.375 0.235 0.545 0.655 ;
        RECT 0.375 1.485 0.545 1.905 ;
        RECT 0.375 1.905 0.545 2.805 ;
        RECT 0.835 -0.085 1.005 0.235 ;
        RECT 0.835 0.235 1.005 0.655 ;
        RECT 0.835 1.485 1.005 1.905 ;
        RECT 0.835 1.905 1.005 2.805 ;
        RECT 1.215 0.360 1.545 0.530 ;
        RECT 1.215 1.610 1.545 1.780 ;
        RECT 1.295 0.530 1.465 1.610 ;
        RECT 1.755 -0.085 1.925 0.235 ;
        RECT 1.755 0.235 1.925 0.655 ;
        RECT 1.755 1.485 1.925 1.905 ;
        RECT 1.755 1.905 1.925 2.805 ;
        RECT 2.135 0.360 2.465 0.530 ;
        RECT 2.135 1.610 2.465 1.780 ;
        RECT 2.215 0.530 2.385 1.610 ;
        RECT 2.215 1.610 2.385 2.295 ;
        RECT 2.675 -0.085 2.845 0.235 ;
        RECT 2.675 0.235 2.845 0.655 ;
        RECT 2.675 1.485 2.845 1.905 ;
        RECT 2.675 1.905 2.845 2.805 ;
        RECT 3.055 1.075 3.385 1.245 ;
        RECT 3.135 -0.085 3.305 0.235 ;
        RECT 3.135 0.235 3.305 0.655 ;
        RECT 3.135 1.485 3.305 1.905 ;
        RECT 3.135 1.905 3.305 2.805 ;
        RECT 3.975 1.075 4.305 1.245 ;
        RECT 4.055 -0.085 4.225 0.235 ;
        RECT 4.055 0.235 4.225 0.655 ;
        RECT 4.055 1.485 4.225 1.905 ;
        RECT 4.055 1.905 4.225 2.805 ;
        RECT 4.515 -0.085 4.685 0.235 ;
        RECT 4.515 0.235 4.685 0.655 ;
        RECT 4.515 1.485 4.685 1.905 ;
        RECT 4.515 1.905 4.685 2.805 ;
        RECT 4.895 0.360 5.225 0.530 ;
        RECT 4.895 1.610 5.225 1.780 ;
        RECT 4.975 0.530 5.145 1.610 ;
        RECT 5.435 -0.085 5.605 0.235 ;
        RECT 5.435 0.235 5.605 0.655 ;
        RECT 5.435 1.485 5.605 1.905 ;
        RECT 5.435 1.905 5.605 2.805 ;
        RECT 5.815 0.360 6.145 0.530 ;
        RECT 5.815 1.610 6.145 1.780 ;
        RECT 5.895 0.530 6.065 1.610 ;
        RECT 5.895 1.610 6.065 2.295 ;
        RECT 6.355 -0.085 6.525 0.235 ;
        RECT 6.355 0.235 6.525 0.655 ;
        RECT 6.355 1.485 6.525 1.905 ;
        RECT 6.355 1.905 6.525 2.805 ;
        RECT 6.735 1.075 7.065 1.245 ;
        RECT 6.815 -0.085 6.985 0.235 ;
        RECT 6.815 0.235 6.985 0.655 ;
        RECT 6.815 1.485 6.985 1.905 ;
        RECT 6.815 1.905 6.985 2.805 ;
        RECT 7.655 1.075 7.985 1.245 ;
        RECT 8.195 0.370 8.365 0.700 ;
        RECT 8.195 0.620 8.365 2.295 ;
        RECT 8.655 0.370 8.825 0.700 ;
        RECT 8.655 0.620 8.825 2.295 ;
        RECT 9.115 0.370 9.285 0.700 ;
        RECT 9.115 0.620 9.285 2.295 ;
        RECT 9.575 0.370 9.745 0.700 ;
        RECT 9.575 0.620 9.745 2.295 ;
        RECT 10.035 0.370 10.205 0.700 ;
        RECT 10.035 0.620 10.205 2.295 ;
        RECT 10.495 0.370 10.665 0.700 ;
        RECT 10.495 0.620 10.665 2.295 ;
        RECT 10.955 0.370 11.125 0.700 ;
        RECT 10.955 0.620 11.125 2.295 ;
        RECT 11.415 0.370 11.585 0.700 ;
        RECT 11.415 0.620 11.585 2.295 ;
        RECT 11.875 0.370 12.045 0.700 ;
        RECT 11.875 0.620 12.045 2.295 ;
        RECT 12.335 0.370 12.505 0.700 ;
        RECT 12.335 0.620 12.505 2.295 ;
        RECT 12.795 0.370 12.965 0.700 ;
        RECT 12.795 0.620 12.965 2.295 ;
        RECT 13.255 0.370 13.425 0.700 ;
        RECT 13.255 0.620 13.425 2.295 ;
        RECT 13.715 0.370 13.885 0.700 ;
        RECT 13.715 0.620 13.885 2.295 ;
        RECT 14.175 0.370 14.345 0.700 ;
        RECT 14.175 0.620 14.345 2.295 ;
        RECT 14.555 1.075 14.885 1.245 ;
      LAYER met1 ;
        RECT 0.315 1.015 0.605 2.340 ;
        RECT 0.315 2.080 2.905 2.340 ;
        RECT 1.235 0.380 3.825 0.640 ;
        RECT 2.600 2.080 2.920 2.340 ;
        RECT 3.075 0.380 3.365 1.305 ;
        RECT 3.535 0.380 3.825 0.640 ;
        RECT 3.535 0.380 3.825 2.340 ;
        RECT 3.535 2.080 3.825 2.340 ;
        RECT 3.535 2.080 9.805 2.340 ;
        RECT 3.995 1.015 4.285 2.340 ;
        RECT 7.675 1.015 7.965 1.305 ;
        RECT 9.500 2.080 9.820 2.340 ;
      LAYER met2 ;
        RECT 2.600 0.350 2.920 2.370 ;
        RECT 2.600 0.350 4.760 0.670 ;
        RECT 9.500 0.350 9.820 2.370 ;
        RECT 9.500 0.350 10.740 0.670 ;
  END
END PUFCC_X1

END LIBRARY
