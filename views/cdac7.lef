VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cdac7
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cdac7 0 0 ;
  SIZE 43.300 BY 35.800 ;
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
  PIN B5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 21.425 0.000 21.725 0.400 ;
    END
  END B5
  PIN SHIELD
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 14.775 35.400 16.025 35.800 ;
    END
  END SHIELD
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 13.975 35.400 14.375 35.800 ;
    END
  END TOP
  OBS
    LAYER met1 ;
      RECT 0.000 4.360 43.150 4.700 ;
      RECT 0.000 3.660 43.150 4.000 ;
      RECT 0.000 2.960 43.150 3.300 ;
      RECT 0.000 2.260 43.150 2.600 ;
      RECT 0.000 1.560 43.150 1.900 ;
      RECT 0.000 0.860 43.150 1.200 ;
    LAYER met2 ;
      RECT 4.525 1.565 4.825 18.235 ;
      RECT 5.025 0.865 5.325 26.335 ;
      RECT 7.975 2.965 8.275 18.235 ;
      RECT 8.475 2.265 8.775 22.285 ;
      RECT 8.975 0.865 9.275 26.335 ;
      RECT 11.925 1.565 12.225 22.285 ;
      RECT 12.425 0.865 12.725 26.335 ;
      RECT 37.575 4.365 37.875 18.235 ;
      RECT 38.075 3.665 38.375 22.285 ;
      RECT 38.575 5.715 38.875 14.185 ;
      RECT 2.925 0.400 3.225 4.695 ;
      RECT 6.625 0.400 6.925 3.995 ;
      RECT 10.325 0.400 10.625 3.295 ;
      RECT 14.025 0.400 14.325 2.595 ;
      RECT 17.725 0.400 18.025 1.895 ;
      RECT 21.425 0.400 21.725 1.195 ;
    LAYER met3 ;
      RECT 0.000 5.700 2.450 8.500 ;
      RECT 3.700 5.700 6.150 8.500 ;
      RECT 7.400 5.700 9.850 8.500 ;
      RECT 11.100 5.700 13.550 8.500 ;
      RECT 14.800 5.700 17.250 8.500 ;
      RECT 18.500 5.700 20.950 8.500 ;
      RECT 22.200 5.700 24.650 8.500 ;
      RECT 25.900 5.700 28.350 8.500 ;
      RECT 29.600 5.700 32.050 8.500 ;
      RECT 33.300 5.700 35.750 8.500 ;
      RECT 37.000 5.700 39.450 8.500 ;
      RECT 40.700 5.700 43.150 8.500 ;
      RECT 0.000 9.750 2.450 12.550 ;
      RECT 3.700 9.750 6.150 12.550 ;
      RECT 7.400 9.750 9.850 12.550 ;
      RECT 11.100 9.750 13.550 12.550 ;
      RECT 14.800 9.750 17.250 12.550 ;
      RECT 18.500 9.750 20.950 12.550 ;
      RECT 22.200 9.750 24.650 12.550 ;
      RECT 25.900 9.750 28.350 12.550 ;
      RECT 29.600 9.750 32.050 12.550 ;
      RECT 33.300 9.750 35.750 12.550 ;
      RECT 37.000 9.750 39.450 12.550 ;
      RECT 40.700 9.750 43.150 12.550 ;
      RECT 0.000 13.800 2.450 16.600 ;
      RECT 3.700 13.800 6.150 16.600 ;
      RECT 7.400 13.800 9.850 16.600 ;
      RECT 11.100 13.800 13.550 16.600 ;
      RECT 14.800 13.800 17.250 16.600 ;
      RECT 18.500 13.800 20.950 16.600 ;
      RECT 22.200 13.800 24.650 16.600 ;
      RECT 25.900 13.800 28.350 16.600 ;
      RECT 29.600 13.800 32.050 16.600 ;
      RECT 33.300 13.800 35.750 16.600 ;
      RECT 37.000 13.800 39.450 16.600 ;
      RECT 40.700 13.800 43.150 16.600 ;
      RECT 0.000 17.850 2.450 20.650 ;
      RECT 3.700 17.850 6.150 20.650 ;
      RECT 7.400 17.850 9.850 20.650 ;
      RECT 11.100 17.850 13.550 20.650 ;
      RECT 14.800 17.850 17.250 20.650 ;
      RECT 18.500 17.850 20.950 20.650 ;
      RECT 22.200 17.850 24.650 20.650 ;
      RECT 25.900 17.850 28.350 20.650 ;
      RECT 29.600 17.850 32.050 20.650 ;
      RECT 33.300 17.850 35.750 20.650 ;
      RECT 37.000 17.850 39.450 20.650 ;
      RECT 40.700 17.850 43.150 20.650 ;
      RECT 0.000 21.900 2.450 24.700 ;
      RECT 3.700 21.900 6.150 24.700 ;
      RECT 7.400 21.900 9.850 24.700 ;
      RECT 11.100 21.900 13.550 24.700 ;
      RECT 14.800 21.900 17.250 24.700 ;
      RECT 18.500 21.900 20.950 24.700 ;
      RECT 22.200 21.900 24.650 24.700 ;
      RECT 25.900 21.900 28.350 24.700 ;
      RECT 29.600 21.900 32.050 24.700 ;
      RECT 33.300 21.900 35.750 24.700 ;
      RECT 37.000 21.900 39.450 24.700 ;
      RECT 40.700 21.900 43.150 24.700 ;
      RECT 0.000 25.950 2.450 28.750 ;
      RECT 3.700 25.950 6.150 28.750 ;
      RECT 7.400 25.950 9.850 28.750 ;
      RECT 11.100 25.950 13.550 28.750 ;
      RECT 14.800 25.950 17.250 28.750 ;
      RECT 18.500 25.950 20.950 28.750 ;
      RECT 22.200 25.950 24.650 28.750 ;
      RECT 25.900 25.950 28.350 28.750 ;
      RECT 29.600 25.950 32.050 28.750 ;
      RECT 33.300 25.950 35.750 28.750 ;
      RECT 37.000 25.950 39.450 28.750 ;
      RECT 40.700 25.950 43.150 28.750 ;
      RECT 0.000 30.000 2.450 32.800 ;
      RECT 3.700 30.000 6.150 32.800 ;
      RECT 7.400 30.000 9.850 32.800 ;
      RECT 11.100 30.000 13.550 32.800 ;
      RECT 14.800 30.000 17.250 32.800 ;
      RECT 18.500 30.000 20.950 32.800 ;
      RECT 22.200 30.000 24.650 32.800 ;
      RECT 25.900 30.000 28.350 32.800 ;
      RECT 29.600 30.000 32.050 32.800 ;
      RECT 33.300 30.000 35.750 32.800 ;
      RECT 37.000 30.000 39.450 32.800 ;
      RECT 40.700 30.000 43.150 32.800 ;
      RECT 13.175 34.010 15.175 35.600 ;
    LAYER met4 ;
      RECT 0.825 6.875 1.625 7.675 ;
      RECT 0.775 5.735 1.675 6.065 ;
      RECT 1.025 5.900 1.425 7.275 ;
      RECT 4.525 6.875 5.325 7.675 ;
      RECT 4.475 5.735 5.375 6.065 ;
      RECT 4.725 5.900 5.125 7.275 ;
      RECT 8.225 6.875 9.025 7.675 ;
      RECT 8.175 5.735 9.075 6.065 ;
      RECT 8.425 5.900 8.825 7.275 ;
      RECT 11.925 6.875 12.725 7.675 ;
      RECT 11.875 5.735 12.775 6.065 ;
      RECT 12.125 5.900 12.525 7.275 ;
      RECT 15.625 6.875 16.425 7.675 ;
      RECT 15.575 5.735 16.475 6.065 ;
      RECT 15.825 5.900 16.225 7.275 ;
      RECT 19.325 6.875 20.125 7.675 ;
      RECT 19.275 5.735 20.175 6.065 ;
      RECT 19.525 5.900 19.925 7.275 ;
      RECT 23.025 6.875 23.825 7.675 ;
      RECT 22.975 5.735 23.875 6.065 ;
      RECT 23.225 5.900 23.625 7.275 ;
      RECT 26.725 6.875 27.525 7.675 ;
      RECT 26.675 5.735 27.575 6.065 ;
      RECT 26.925 5.900 27.325 7.275 ;
      RECT 30.425 6.875 31.225 7.675 ;
      RECT 30.375 5.735 31.275 6.065 ;
      RECT 30.625 5.900 31.025 7.275 ;
      RECT 34.125 6.875 34.925 7.675 ;
      RECT 34.075 5.735 34.975 6.065 ;
      RECT 34.325 5.900 34.725 7.275 ;
      RECT 37.825 6.875 38.625 7.675 ;
      RECT 37.775 5.735 38.675 6.065 ;
      RECT 38.025 5.900 38.425 7.275 ;
      RECT 41.525 6.875 42.325 7.675 ;
      RECT 41.475 5.735 42.375 6.065 ;
      RECT 41.725 5.900 42.125 7.275 ;
      RECT 0.825 10.925 1.625 11.725 ;
      RECT 0.775 9.785 1.675 10.115 ;
      RECT 1.025 9.950 1.425 11.325 ;
      RECT 4.525 10.925 5.325 11.725 ;
      RECT 8.225 10.925 9.025 11.725 ;
      RECT 11.925 10.925 12.725 11.725 ;
      RECT 15.625 10.925 16.425 11.725 ;
      RECT 15.575 9.785 16.475 10.115 ;
      RECT 19.325 10.925 20.125 11.725 ;
      RECT 19.275 9.785 20.175 10.115 ;
      RECT 19.525 9.950 19.925 11.325 ;
      RECT 23.025 10.925 23.825 11.725 ;
      RECT 22.975 9.785 23.875 10.115 ;
      RECT 23.225 9.950 23.625 11.325 ;
      RECT 26.725 10.925 27.525 11.725 ;
      RECT 26.675 9.785 27.575 10.115 ;
      RECT 26.925 9.950 27.325 11.325 ;
      RECT 30.425 10.925 31.225 11.725 ;
      RECT 30.375 9.785 31.275 10.115 ;
      RECT 30.625 9.950 31.025 11.325 ;
      RECT 34.125 10.925 34.925 11.725 ;
      RECT 34.075 9.785 34.975 10.115 ;
      RECT 34.325 9.950 34.725 11.325 ;
      RECT 37.825 10.925 38.625 11.725 ;
      RECT 41.525 10.925 42.325 11.725 ;
      RECT 41.475 9.785 42.375 10.115 ;
      RECT 41.725 9.950 42.125 11.325 ;
      RECT 0.825 14.975 1.625 15.775 ;
      RECT 0.775 13.835 1.675 14.165 ;
      RECT 1.025 14.000 1.425 15.375 ;
      RECT 4.525 14.975 5.325 15.775 ;
      RECT 8.225 14.975 9.025 15.775 ;
      RECT 11.925 14.975 12.725 15.775 ;
      RECT 15.625 14.975 16.425 15.775 ;
      RECT 15.575 13.835 16.475 14.165 ;
      RECT 19.325 14.975 20.125 15.775 ;
      RECT 19.275 13.835 20.175 14.165 ;
      RECT 23.025 14.975 23.825 15.775 ;
      RECT 22.975 13.835 23.875 14.165 ;
      RECT 26.725 14.975 27.525 15.775 ;
      RECT 26.675 13.835 27.575 14.165 ;
      RECT 30.425 14.975 31.225 15.775 ;
      RECT 30.375 13.835 31.275 14.165 ;
      RECT 34.125 14.975 34.925 15.775 ;
      RECT 34.075 13.835 34.975 14.165 ;
      RECT 34.325 14.000 34.725 15.375 ;
      RECT 37.825 14.975 38.625 15.775 ;
      RECT 41.525 14.975 42.325 15.775 ;
      RECT 41.475 13.835 42.375 14.165 ;
      RECT 41.725 14.000 42.125 15.375 ;
      RECT 0.825 19.025 1.625 19.825 ;
      RECT 0.775 17.885 1.675 18.215 ;
      RECT 1.025 18.050 1.425 19.425 ;
      RECT 4.525 19.025 5.325 19.825 ;
      RECT 8.225 19.025 9.025 19.825 ;
      RECT 11.925 19.025 12.725 19.825 ;
      RECT 15.625 19.025 16.425 19.825 ;
      RECT 15.575 17.885 16.475 18.215 ;
      RECT 19.325 19.025 20.125 19.825 ;
      RECT 19.275 17.885 20.175 18.215 ;
      RECT 23.025 19.025 23.825 19.825 ;
      RECT 22.975 17.885 23.875 18.215 ;
      RECT 26.725 19.025 27.525 19.825 ;
      RECT 26.675 17.885 27.575 18.215 ;
      RECT 30.425 19.025 31.225 19.825 ;
      RECT 30.375 17.885 31.275 18.215 ;
      RECT 34.125 19.025 34.925 19.825 ;
      RECT 34.075 17.885 34.975 18.215 ;
      RECT 34.325 18.050 34.725 19.425 ;
      RECT 37.825 19.025 38.625 19.825 ;
      RECT 41.525 19.025 42.325 19.825 ;
      RECT 41.475 17.885 42.375 18.215 ;
      RECT 41.725 18.050 42.125 19.425 ;
      RECT 0.825 23.075 1.625 23.875 ;
      RECT 0.775 21.935 1.675 22.265 ;
      RECT 1.025 22.100 1.425 23.475 ;
      RECT 4.525 23.075 5.325 23.875 ;
      RECT 8.225 23.075 9.025 23.875 ;
      RECT 11.925 23.075 12.725 23.875 ;
      RECT 15.625 23.075 16.425 23.875 ;
      RECT 15.575 21.935 16.475 22.265 ;
      RECT 19.325 23.075 20.125 23.875 ;
      RECT 19.275 21.935 20.175 22.265 ;
      RECT 23.025 23.075 23.825 23.875 ;
      RECT 22.975 21.935 23.875 22.265 ;
      RECT 26.725 23.075 27.525 23.875 ;
      RECT 26.675 21.935 27.575 22.265 ;
      RECT 30.425 23.075 31.225 23.875 ;
      RECT 30.375 21.935 31.275 22.265 ;
      RECT 34.125 23.075 34.925 23.875 ;
      RECT 34.075 21.935 34.975 22.265 ;
      RECT 37.825 23.075 38.625 23.875 ;
      RECT 41.525 23.075 42.325 23.875 ;
      RECT 41.475 21.935 42.375 22.265 ;
      RECT 41.725 22.100 42.125 23.475 ;
      RECT 0.825 27.125 1.625 27.925 ;
      RECT 0.775 25.985 1.675 26.315 ;
      RECT 1.025 26.150 1.425 27.525 ;
      RECT 4.525 27.125 5.325 27.925 ;
      RECT 8.225 27.125 9.025 27.925 ;
      RECT 11.925 27.125 12.725 27.925 ;
      RECT 15.625 27.125 16.425 27.925 ;
      RECT 15.575 25.985 16.475 26.315 ;
      RECT 15.825 26.150 16.225 27.525 ;
      RECT 19.325 27.125 20.125 27.925 ;
      RECT 19.275 25.985 20.175 26.315 ;
      RECT 19.525 26.150 19.925 27.525 ;
      RECT 23.025 27.125 23.825 27.925 ;
      RECT 22.975 25.985 23.875 26.315 ;
      RECT 23.225 26.150 23.625 27.525 ;
      RECT 26.725 27.125 27.525 27.925 ;
      RECT 26.675 25.985 27.575 26.315 ;
      RECT 26.925 26.150 27.325 27.525 ;
      RECT 30.425 27.125 31.225 27.925 ;
      RECT 30.375 25.985 31.275 26.315 ;
      RECT 30.625 26.150 31.025 27.525 ;
      RECT 34.125 27.125 34.925 27.925 ;
      RECT 34.075 25.985 34.975 26.315 ;
      RECT 34.325 26.150 34.725 27.525 ;
      RECT 37.825 27.125 38.625 27.925 ;
      RECT 37.775 25.985 38.675 26.315 ;
      RECT 38.025 26.150 38.425 27.525 ;
      RECT 41.525 27.125 42.325 27.925 ;
      RECT 41.475 25.985 42.375 26.315 ;
      RECT 41.725 26.150 42.125 27.525 ;
      RECT 0.825 31.175 1.625 31.975 ;
      RECT 0.775 30.035 1.675 30.365 ;
      RECT 1.025 30.200 1.425 31.575 ;
      RECT 4.525 31.175 5.325 31.975 ;
      RECT 4.475 30.035 5.375 30.365 ;
      RECT 4.725 30.200 5.125 31.575 ;
      RECT 8.225 31.175 9.025 31.975 ;
      RECT 8.175 30.035 9.075 30.365 ;
      RECT 8.425 30.200 8.825 31.575 ;
      RECT 11.925 31.175 12.725 31.975 ;
      RECT 11.875 30.035 12.775 30.365 ;
      RECT 12.125 30.200 12.525 31.575 ;
      RECT 15.625 31.175 16.425 31.975 ;
      RECT 15.575 30.035 16.475 30.365 ;
      RECT 15.825 30.200 16.225 31.575 ;
      RECT 19.325 31.175 20.125 31.975 ;
      RECT 19.275 30.035 20.175 30.365 ;
      RECT 19.525 30.200 19.925 31.575 ;
      RECT 23.025 31.175 23.825 31.975 ;
      RECT 22.975 30.035 23.875 30.365 ;
      RECT 23.225 30.200 23.625 31.575 ;
      RECT 26.725 31.175 27.525 31.975 ;
      RECT 26.675 30.035 27.575 30.365 ;
      RECT 26.925 30.200 27.325 31.575 ;
      RECT 30.425 31.175 31.225 31.975 ;
      RECT 30.375 30.035 31.275 30.365 ;
      RECT 30.625 30.200 31.025 31.575 ;
      RECT 34.125 31.175 34.925 31.975 ;
      RECT 34.075 30.035 34.975 30.365 ;
      RECT 34.325 30.200 34.725 31.575 ;
      RECT 37.825 31.175 38.625 31.975 ;
      RECT 37.775 30.035 38.675 30.365 ;
      RECT 38.025 30.200 38.425 31.575 ;
      RECT 41.525 31.175 42.325 31.975 ;
      RECT 41.475 30.035 42.375 30.365 ;
      RECT 41.725 30.200 42.125 31.575 ;
      RECT 13.975 9.785 14.375 35.400 ;
      RECT 36.175 11.125 36.575 27.725 ;
      RECT 3.700 11.125 14.175 11.525 ;
      RECT 36.375 11.125 39.450 11.525 ;
      RECT 14.175 9.785 16.025 10.115 ;
      RECT 16.025 11.125 36.375 11.525 ;
      RECT 3.700 15.175 14.175 15.575 ;
      RECT 36.375 15.175 39.450 15.575 ;
      RECT 14.175 13.835 16.025 14.165 ;
      RECT 16.025 15.175 18.075 15.575 ;
      RECT 17.675 13.835 18.075 15.575 ;
      RECT 17.675 13.835 19.725 14.165 ;
      RECT 19.725 15.175 21.775 15.575 ;
      RECT 21.375 13.835 21.775 15.575 ;
      RECT 21.375 13.835 23.425 14.165 ;
      RECT 23.425 15.175 25.475 15.575 ;
      RECT 25.075 13.835 25.475 15.575 ;
      RECT 25.075 13.835 27.125 14.165 ;
      RECT 27.125 15.175 29.175 15.575 ;
      RECT 28.775 13.835 29.175 15.575 ;
      RECT 28.775 13.835 30.825 14.165 ;
      RECT 30.825 15.175 36.375 15.575 ;
      RECT 3.700 19.225 14.175 19.625 ;
      RECT 36.375 19.225 39.450 19.625 ;
      RECT 14.175 17.885 16.025 18.215 ;
      RECT 16.025 19.225 18.075 19.625 ;
      RECT 17.675 17.885 18.075 19.625 ;
      RECT 17.675 17.885 19.725 18.215 ;
      RECT 19.725 19.225 21.775 19.625 ;
      RECT 21.375 17.885 21.775 19.625 ;
      RECT 21.375 17.885 23.425 18.215 ;
      RECT 23.425 19.225 25.475 19.625 ;
      RECT 25.075 17.885 25.475 19.625 ;
      RECT 25.075 17.885 27.125 18.215 ;
      RECT 27.125 19.225 29.175 19.625 ;
      RECT 28.775 17.885 29.175 19.625 ;
      RECT 28.775 17.885 30.825 18.215 ;
      RECT 30.825 19.225 36.375 19.625 ;
      RECT 3.700 23.275 14.175 23.675 ;
      RECT 36.375 23.275 39.450 23.675 ;
      RECT 14.175 21.935 16.025 22.265 ;
      RECT 16.025 23.275 18.075 23.675 ;
      RECT 17.675 21.935 18.075 23.675 ;
      RECT 17.675 21.935 19.725 22.265 ;
      RECT 19.725 23.275 21.775 23.675 ;
      RECT 21.375 21.935 21.775 23.675 ;
      RECT 21.375 21.935 23.425 22.265 ;
      RECT 23.425 23.275 25.475 23.675 ;
      RECT 25.075 21.935 25.475 23.675 ;
      RECT 25.075 21.935 27.125 22.265 ;
      RECT 27.125 23.275 29.175 23.675 ;
      RECT 28.775 21.935 29.175 23.675 ;
      RECT 28.775 21.935 30.825 22.265 ;
      RECT 30.825 23.275 32.875 23.675 ;
      RECT 32.475 21.935 32.875 23.675 ;
      RECT 32.475 21.935 34.525 22.265 ;
      RECT 34.525 23.275 36.375 23.675 ;
      RECT 3.700 27.325 14.175 27.725 ;
      RECT 36.375 27.325 39.450 27.725 ;
      RECT 16.025 27.325 36.375 27.725 ;
      RECT 0.625 6.675 42.525 7.875 ;
      RECT 0.625 7.275 1.825 31.575 ;
      RECT 41.325 7.275 42.525 31.575 ;
      RECT 0.625 30.975 13.375 32.175 ;
      RECT 14.975 30.975 42.525 32.175 ;
      RECT 12.325 31.375 13.575 35.800 ;
      RECT 14.775 31.375 16.025 35.400 ;
    LAYER met5 ;
      RECT 0.000 5.700 14.975 35.800 ;
  END
END cdac7

END LIBRARY
