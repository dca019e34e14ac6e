VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cdac6
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cdac6 0 0 ;
  SIZE 32.200 BY 35.100 ;
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 2.925 0.000 3.225 0.400 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 6.625 0.000 6.925 0.400 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 10.325 0.000 10.625 0.400 ;
    END
  END B2
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 14.025 0.000 14.325 0.400 ;
    END
  END B3
  PIN B4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 17.725 0.000 18.025 0.400 ;
    END
  END B4
  PIN SHIELD
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 14.775 34.700 16.025 35.100 ;
    END
  END SHIELD
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 13.975 34.700 14.375 35.100 ;
    END
  END TOP
  OBS
    LAYER met1 ;
      RECT 0.000 3.660 32.050 4.000 ;
      RECT 0.000 2.960 32.050 3.300 ;
      RECT 0.000 2.260 32.050 2.600 ;
      RECT 0.000 1.560 32.050 1.900 ;
      RECT 0.000 0.860 32.050 1.200 ;
    LAYER met2 ;
      RECT 4.525 1.565 4.825 17.535 ;
      RECT 5.025 0.865 5.325 25.635 ;
      RECT 7.975 2.965 8.275 17.535 ;
      RECT 8.475 2.265 8.775 21.585 ;
      RECT 8.975 0.865 9.275 25.635 ;
      RECT 11.925 1.565 12.225 21.585 ;
      RECT 12.425 0.865 12.725 25.635 ;
      RECT 26.725 3.665 27.025 13.485 ;
      RECT 27.225 5.015 27.525 9.435 ;
      RECT 2.925 0.400 3.225 3.995 ;
      RECT 6.625 0.400 6.925 3.295 ;
      RECT 10.325 0.400 10.625 2.595 ;
      RECT 14.025 0.400 14.325 1.895 ;
      RECT 17.725 0.400 18.025 1.195 ;
    LAYER met3 ;
      RECT 0.000 5.000 2.450 7.800 ;
      RECT 3.700 5.000 6.150 7.800 ;
      RECT 7.400 5.000 9.850 7.800 ;
      RECT 11.100 5.000 13.550 7.800 ;
      RECT 14.800 5.000 17.250 7.800 ;
      RECT 18.500 5.000 20.950 7.800 ;
      RECT 22.200 5.000 24.650 7.800 ;
      RECT 25.900 5.000 28.350 7.800 ;
      RECT 29.600 5.000 32.050 7.800 ;
      RECT 0.000 9.050 2.450 11.850 ;
      RECT 3.700 9.050 6.150 11.850 ;
      RECT 7.400 9.050 9.850 11.850 ;
      RECT 11.100 9.050 13.550 11.850 ;
      RECT 14.800 9.050 17.250 11.850 ;
      RECT 18.500 9.050 20.950 11.850 ;
      RECT 22.200 9.050 24.650 11.850 ;
      RECT 25.900 9.050 28.350 11.850 ;
      RECT 29.600 9.050 32.050 11.850 ;
      RECT 0.000 13.100 2.450 15.900 ;
      RECT 3.700 13.100 6.150 15.900 ;
      RECT 7.400 13.100 9.850 15.900 ;
      RECT 11.100 13.100 13.550 15.900 ;
      RECT 14.800 13.100 17.250 15.900 ;
      RECT 18.500 13.100 20.950 15.900 ;
      RECT 22.200 13.100 24.650 15.900 ;
      RECT 25.900 13.100 28.350 15.900 ;
      RECT 29.600 13.100 32.050 15.900 ;
      RECT 0.000 17.150 2.450 19.950 ;
      RECT 3.700 17.150 6.150 19.950 ;
      RECT 7.400 17.150 9.850 19.950 ;
      RECT 11.100 17.150 13.550 19.950 ;
      RECT 14.800 17.150 17.250 19.950 ;
      RECT 18.500 17.150 20.950 19.950 ;
      RECT 22.200 17.150 24.650 19.950 ;
      RECT 25.900 17.150 28.350 19.950 ;
      RECT 29.600 17.150 32.050 19.950 ;
      RECT 0.000 21.200 2.450 24.000 ;
      RECT 3.700 21.200 6.150 24.000 ;
      RECT 7.400 21.200 9.850 24.000 ;
      RECT 11.100 21.200 13.550 24.000 ;
      RECT 14.800 21.200 17.250 24.000 ;
      RECT 18.500 21.200 20.950 24.000 ;
      RECT 22.200 21.200 24.650 24.000 ;
      RECT 25.900 21.200 28.350 24.000 ;
      RECT 29.600 21.200 32.050 24.000 ;
      RECT 0.000 25.250 2.450 28.050 ;
      RECT 3.700 25.250 6.150 28.050 ;
      RECT 7.400 25.250 9.850 28.050 ;
      RECT 11.100 25.250 13.550 28.050 ;
      RECT 14.800 25.250 17.250 28.050 ;
      RECT 18.500 25.250 20.950 28.050 ;
      RECT 22.200 25.250 24.650 28.050 ;
      RECT 25.900 25.250 28.350 28.050 ;
      RECT 29.600 25.250 32.050 28.050 ;
      RECT 0.000 29.300 2.450 32.100 ;
      RECT 3.700 29.300 6.150 32.100 ;
      RECT 7.400 29.300 9.850 32.100 ;
      RECT 11.100 29.300 13.550 32.100 ;
      RECT 14.800 29.300 17.250 32.100 ;
      RECT 18.500 29.300 20.950 32.100 ;
      RECT 22.200 29.300 24.650 32.100 ;
      RECT 25.900 29.300 28.350 32.100 ;
      RECT 29.600 29.300 32.050 32.100 ;
      RECT 13.175 33.310 15.175 34.900 ;
    LAYER met4 ;
      RECT 0.825 6.175 1.625 6.975 ;
      RECT 0.775 5.035 1.675 5.365 ;
      RECT 1.025 5.200 1.425 6.575 ;
      RECT 4.525 6.175 5.325 6.975 ;
      RECT 4.475 5.035 5.375 5.365 ;
      RECT 4.725 5.200 5.125 6.575 ;
      RECT 8.225 6.175 9.025 6.975 ;
      RECT 8.175 5.035 9.075 5.365 ;
      RECT 8.425 5.200 8.825 6.575 ;
      RECT 11.925 6.175 12.725 6.975 ;
      RECT 11.875 5.035 12.775 5.365 ;
      RECT 12.125 5.200 12.525 6.575 ;
      RECT 15.625 6.175 16.425 6.975 ;
      RECT 15.575 5.035 16.475 5.365 ;
      RECT 15.825 5.200 16.225 6.575 ;
      RECT 19.325 6.175 20.125 6.975 ;
      RECT 19.275 5.035 20.175 5.365 ;
      RECT 19.525 5.200 19.925 6.575 ;
      RECT 23.025 6.175 23.825 6.975 ;
      RECT 22.975 5.035 23.875 5.365 ;
      RECT 23.225 5.200 23.625 6.575 ;
      RECT 26.725 6.175 27.525 6.975 ;
      RECT 26.675 5.035 27.575 5.365 ;
      RECT 26.925 5.200 27.325 6.575 ;
      RECT 30.425 6.175 31.225 6.975 ;
      RECT 30.375 5.035 31.275 5.365 ;
      RECT 30.625 5.200 31.025 6.575 ;
      RECT 0.825 10.225 1.625 11.025 ;
      RECT 0.775 9.085 1.675 9.415 ;
      RECT 1.025 9.250 1.425 10.625 ;
      RECT 4.525 10.225 5.325 11.025 ;
      RECT 8.225 10.225 9.025 11.025 ;
      RECT 11.925 10.225 12.725 11.025 ;
      RECT 15.625 10.225 16.425 11.025 ;
      RECT 15.575 9.085 16.475 9.415 ;
      RECT 19.325 10.225 20.125 11.025 ;
      RECT 19.275 9.085 20.175 9.415 ;
      RECT 19.525 9.250 19.925 10.625 ;
      RECT 23.025 10.225 23.825 11.025 ;
      RECT 22.975 9.085 23.875 9.415 ;
      RECT 23.225 9.250 23.625 10.625 ;
      RECT 26.725 10.225 27.525 11.025 ;
      RECT 30.425 10.225 31.225 11.025 ;
      RECT 30.375 9.085 31.275 9.415 ;
      RECT 30.625 9.250 31.025 10.625 ;
      RECT 0.825 14.275 1.625 15.075 ;
      RECT 0.775 13.135 1.675 13.465 ;
      RECT 1.025 13.300 1.425 14.675 ;
      RECT 4.525 14.275 5.325 15.075 ;
      RECT 8.225 14.275 9.025 15.075 ;
      RECT 11.925 14.275 12.725 15.075 ;
      RECT 15.625 14.275 16.425 15.075 ;
      RECT 15.575 13.135 16.475 13.465 ;
      RECT 19.325 14.275 20.125 15.075 ;
      RECT 19.275 13.135 20.175 13.465 ;
      RECT 19.525 13.300 19.925 14.675 ;
      RECT 23.025 14.275 23.825 15.075 ;
      RECT 22.975 13.135 23.875 13.465 ;
      RECT 23.225 13.300 23.625 14.675 ;
      RECT 26.725 14.275 27.525 15.075 ;
      RECT 30.425 14.275 31.225 15.075 ;
      RECT 30.375 13.135 31.275 13.465 ;
      RECT 30.625 13.300 31.025 14.675 ;
      RECT 0.825 18.325 1.625 19.125 ;
      RECT 0.775 17.185 1.675 17.515 ;
      RECT 1.025 17.350 1.425 18.725 ;
      RECT 4.525 18.325 5.325 19.125 ;
      RECT 8.225 18.325 9.025 19.125 ;
      RECT 11.925 18.325 12.725 19.125 ;
      RECT 15.625 18.325 16.425 19.125 ;
      RECT 15.575 17.185 16.475 17.515 ;
      RECT 19.325 18.325 20.125 19.125 ;
      RECT 19.275 17.185 20.175 17.515 ;
      RECT 23.025 18.325 23.825 19.125 ;
      RECT 22.975 17.185 23.875 17.515 ;
      RECT 26.725 18.325 27.525 19.125 ;
      RECT 26.675 17.185 27.575 17.515 ;
      RECT 26.925 17.350 27.325 18.725 ;
      RECT 30.425 18.325 31.225 19.125 ;
      RECT 30.375 17.185 31.275 17.515 ;
      RECT 30.625 17.350 31.025 18.725 ;
      RECT 0.825 22.375 1.625 23.175 ;
      RECT 0.775 21.235 1.675 21.565 ;
      RECT 1.025 21.400 1.425 22.775 ;
      RECT 4.525 22.375 5.325 23.175 ;
      RECT 8.225 22.375 9.025 23.175 ;
      RECT 11.925 22.375 12.725 23.175 ;
      RECT 15.625 22.375 16.425 23.175 ;
      RECT 15.575 21.235 16.475 21.565 ;
      RECT 15.825 21.400 16.225 22.775 ;
      RECT 19.325 22.375 20.125 23.175 ;
      RECT 19.275 21.235 20.175 21.565 ;
      RECT 19.525 21.400 19.925 22.775 ;
      RECT 23.025 22.375 23.825 23.175 ;
      RECT 22.975 21.235 23.875 21.565 ;
      RECT 23.225 21.400 23.625 22.775 ;
      RECT 26.725 22.375 27.525 23.175 ;
      RECT 26.675 21.235 27.575 21.565 ;
      RECT 26.925 21.400 27.325 22.775 ;
      RECT 30.425 22.375 31.225 23.175 ;
      RECT 30.375 21.235 31.275 21.565 ;
      RECT 30.625 21.400 31.025 22.775 ;
      RECT 0.825 26.425 1.625 27.225 ;
      RECT 0.775 25.285 1.675 25.615 ;
      RECT 1.025 25.450 1.425 26.825 ;
      RECT 4.525 26.425 5.325 27.225 ;
      RECT 8.225 26.425 9.025 27.225 ;
      RECT 11.925 26.425 12.725 27.225 ;
      RECT 15.625 26.425 16.425 27.225 ;
      RECT 15.575 25.285 16.475 25.615 ;
      RECT 15.825 25.450 16.225 26.825 ;
      RECT 19.325 26.425 20.125 27.225 ;
      RECT 19.275 25.285 20.175 25.615 ;
      RECT 19.525 25.450 19.925 26.825 ;
      RECT 23.025 26.425 23.825 27.225 ;
      RECT 22.975 25.285 23.875 25.615 ;
      RECT 23.225 25.450 23.625 26.825 ;
      RECT 26.725 26.425 27.525 27.225 ;
      RECT 26.675 25.285 27.575 25.615 ;
      RECT 26.925 25.450 27.325 26.825 ;
      RECT 30.425 26.425 31.225 27.225 ;
      RECT 30.375 25.285 31.275 25.615 ;
      RECT 30.625 25.450 31.025 26.825 ;
      RECT 0.825 30.475 1.625 31.275 ;
      RECT 0.775 29.335 1.675 29.665 ;
      RECT 1.025 29.500 1.425 30.875 ;
      RECT 4.525 30.475 5.325 31.275 ;
      RECT 4.475 29.335 5.375 29.665 ;
      RECT 4.725 29.500 5.125 30.875 ;
      RECT 8.225 30.475 9.025 31.275 ;
      RECT 8.175 29.335 9.075 29.665 ;
      RECT 8.425 29.500 8.825 30.875 ;
      RECT 11.925 30.475 12.725 31.275 ;
      RECT 11.875 29.335 12.775 29.665 ;
      RECT 12.125 29.500 12.525 30.875 ;
      RECT 15.625 30.475 16.425 31.275 ;
      RECT 15.575 29.335 16.475 29.665 ;
      RECT 15.825 29.500 16.225 30.875 ;
      RECT 19.325 30.475 20.125 31.275 ;
      RECT 19.275 29.335 20.175 29.665 ;
      RECT 19.525 29.500 19.925 30.875 ;
      RECT 23.025 30.475 23.825 31.275 ;
      RECT 22.975 29.335 23.875 29.665 ;
      RECT 23.225 29.500 23.625 30.875 ;
      RECT 26.725 30.475 27.525 31.275 ;
      RECT 26.675 29.335 27.575 29.665 ;
      RECT 26.925 29.500 27.325 30.875 ;
      RECT 30.425 30.475 31.225 31.275 ;
      RECT 30.375 29.335 31.275 29.665 ;
      RECT 30.625 29.500 31.025 30.875 ;
      RECT 13.975 9.085 14.375 34.700 ;
      RECT 25.075 10.425 25.475 27.025 ;
      RECT 3.700 10.425 14.175 10.825 ;
      RECT 25.275 10.425 28.350 10.825 ;
      RECT 14.175 9.085 16.025 9.415 ;
      RECT 16.025 10.425 25.275 10.825 ;
      RECT 3.700 14.475 14.175 14.875 ;
      RECT 25.275 14.475 28.350 14.875 ;
      RECT 14.175 13.135 16.025 13.465 ;
      RECT 16.025 14.475 25.275 14.875 ;
      RECT 3.700 18.525 14.175 18.925 ;
      RECT 25.275 18.525 28.350 18.925 ;
      RECT 14.175 17.185 16.025 17.515 ;
      RECT 16.025 18.525 18.075 18.925 ;
      RECT 17.675 17.185 18.075 18.925 ;
      RECT 17.675 17.185 19.725 17.515 ;
      RECT 19.725 18.525 21.775 18.925 ;
      RECT 21.375 17.185 21.775 18.925 ;
      RECT 21.375 17.185 23.425 17.515 ;
      RECT 23.425 18.525 25.275 18.925 ;
      RECT 3.700 22.575 14.175 22.975 ;
      RECT 25.275 22.575 28.350 22.975 ;
      RECT 16.025 22.575 25.275 22.975 ;
      RECT 3.700 26.625 14.175 27.025 ;
      RECT 25.275 26.625 28.350 27.025 ;
      RECT 16.025 26.625 25.275 27.025 ;
      RECT 0.625 5.975 31.425 7.175 ;
      RECT 0.625 6.575 1.825 30.875 ;
      RECT 30.225 6.575 31.425 30.875 ;
      RECT 0.625 30.275 13.375 31.475 ;
      RECT 14.975 30.275 31.425 31.475 ;
      RECT 12.325 30.675 13.575 35.100 ;
      RECT 14.775 30.675 16.025 34.700 ;
    LAYER met5 ;
      RECT 0.000 5.000 14.975 35.100 ;
  END
END cdac6

END LIBRARY
