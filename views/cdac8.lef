VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cdac8
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cdac8 0 0 ;
  SIZE 43.300 BY 36.500 ;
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
  PIN B6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 25.125 0.000 25.425 0.400 ;
    END
  END B6
  PIN SHIELD
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 14.775 36.100 16.025 36.500 ;
    END
  END SHIELD
  PIN TOP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 13.975 36.100 14.375 36.500 ;
    END
  END TOP
  OBS
    LAYER met1 ;
      RECT 0.000 5.060 43.150 5.400 ;
      RECT 0.000 4.360 43.150 4.700 ;
      RECT 0.000 3.660 43.150 4.000 ;
      RECT 0.000 2.960 43.150 3.300 ;
      RECT 0.000 2.260 43.150 2.600 ;
      RECT 0.000 1.560 43.150 1.900 ;
      RECT 0.000 0.860 43.150 1.200 ;
    LAYER met2 ;
      RECT 4.525 1.565 4.825 18.935 ;
      RECT 5.025 0.865 5.325 27.035 ;
      RECT 7.975 2.965 8.275 18.935 ;
      RECT 8.475 2.265 8.775 22.985 ;
      RECT 8.975 0.865 9.275 27.035 ;
      RECT 11.925 1.565 12.225 22.985 ;
      RECT 12.425 0.865 12.725 27.035 ;
      RECT 33.875 5.065 34.175 18.935 ;
      RECT 34.375 4.365 34.675 14.885 ;
      RECT 34.875 3.665 35.175 22.985 ;
      RECT 37.575 4.365 37.875 22.985 ;
      RECT 38.075 3.665 38.375 14.885 ;
      RECT 38.575 6.415 38.875 18.935 ;
      RECT 2.925 0.400 3.225 5.395 ;
      RECT 6.625 0.400 6.925 4.695 ;
      RECT 10.325 0.400 10.625 3.995 ;
      RECT 14.025 0.400 14.325 3.295 ;
      RECT 17.725 0.400 18.025 2.595 ;
      RECT 21.425 0.400 21.725 1.895 ;
      RECT 25.125 0.400 25.425 1.195 ;
    LAYER met3 ;
      RECT 0.000 6.400 2.450 9.200 ;
      RECT 3.700 6.400 6.150 9.200 ;
      RECT 7.400 6.400 9.850 9.200 ;
      RECT 11.100 6.400 13.550 9.200 ;
      RECT 14.800 6.400 17.250 9.200 ;
      RECT 18.500 6.400 20.950 9.200 ;
      RECT 22.200 6.400 24.650 9.200 ;
      RECT 25.900 6.400 28.350 9.200 ;
      RECT 29.600 6.400 32.050 9.200 ;
      RECT 33.300 6.400 35.750 9.200 ;
      RECT 37.000 6.400 39.450 9.200 ;
      RECT 40.700 6.400 43.150 9.200 ;
      RECT 0.000 10.450 2.450 13.250 ;
      RECT 3.700 10.450 6.150 13.250 ;
      RECT 7.400 10.450 9.850 13.250 ;
      RECT 11.100 10.450 13.550 13.250 ;
      RECT 14.800 10.450 17.250 13.250 ;
      RECT 18.500 10.450 20.950 13.250 ;
      RECT 22.200 10.450 24.650 13.250 ;
      RECT 25.900 10.450 28.350 13.250 ;
      RECT 29.600 10.450 32.050 13.250 ;
      RECT 33.300 10.450 35.750 13.250 ;
      RECT 37.000 10.450 39.450 13.250 ;
      RECT 40.700 10.450 43.150 13.250 ;
      RECT 0.000 14.500 2.450 17.300 ;
      RECT 3.700 14.500 6.150 17.300 ;
      RECT 7.400 14.500 9.850 17.300 ;
      RECT 11.100 14.500 13.550 17.300 ;
      RECT 14.800 14.500 17.250 17.300 ;
      RECT 18.500 14.500 20.950 17.300 ;
      RECT 22.200 14.500 24.650 17.300 ;
      RECT 25.900 14.500 28.350 17.300 ;
      RECT 29.600 14.500 32.050 17.300 ;
      RECT 33.300 14.500 35.750 17.300 ;
      RECT 37.000 14.500 39.450 17.300 ;
      RECT 40.700 14.500 43.150 17.300 ;
      RECT 0.000 18.550 2.450 21.350 ;
      RECT 3.700 18.550 6.150 21.350 ;
      RECT 7.400 18.550 9.850 21.350 ;
      RECT 11.100 18.550 13.550 21.350 ;
      RECT 14.800 18.550 17.250 21.350 ;
      RECT 18.500 18.550 20.950 21.350 ;
      RECT 22.200 18.550 24.650 21.350 ;
      RECT 25.900 18.550 28.350 21.350 ;
      RECT 29.600 18.550 32.050 21.350 ;
      RECT 33.300 18.550 35.750 21.350 ;
      RECT 37.000 18.550 39.450 21.350 ;
      RECT 40.700 18.550 43.150 21.350 ;
      RECT 0.000 22.600 2.450 25.400 ;
      RECT 3.700 22.600 6.150 25.400 ;
      RECT 7.400 22.600 9.850 25.400 ;
      RECT 11.100 22.600 13.550 25.400 ;
      RECT 14.800 22.600 17.250 25.400 ;
      RECT 18.500 22.600 20.950 25.400 ;
      RECT 22.200 22.600 24.650 25.400 ;
      RECT 25.900 22.600 28.350 25.400 ;
      RECT 29.600 22.600 32.050 25.400 ;
      RECT 33.300 22.600 35.750 25.400 ;
      RECT 37.000 22.600 39.450 25.400 ;
      RECT 40.700 22.600 43.150 25.400 ;
      RECT 0.000 26.650 2.450 29.450 ;
      RECT 3.700 26.650 6.150 29.450 ;
      RECT 7.400 26.650 9.850 29.450 ;
      RECT 11.100 26.650 13.550 29.450 ;
      RECT 14.800 26.650 17.250 29.450 ;
      RECT 18.500 26.650 20.950 29.450 ;
      RECT 22.200 26.650 24.650 29.450 ;
      RECT 25.900 26.650 28.350 29.450 ;
      RECT 29.600 26.650 32.050 29.450 ;
      RECT 33.300 26.650 35.750 29.450 ;
      RECT 37.000 26.650 39.450 29.450 ;
      RECT 40.700 26.650 43.150 29.450 ;
      RECT 0.000 30.700 2.450 33.500 ;
      RECT 3.700 30.700 6.150 33.500 ;
      RECT 7.400 30.700 9.850 33.500 ;
      RECT 11.100 30.700 13.550 33.500 ;
      RECT 14.800 30.700 17.250 33.500 ;
      RECT 18.500 30.700 20.950 33.500 ;
      RECT 22.200 30.700 24.650 33.500 ;
      RECT 25.900 30.700 28.350 33.500 ;
      RECT 29.600 30.700 32.050 33.500 ;
      RECT 33.300 30.700 35.750 33.500 ;
      RECT 37.000 30.700 39.450 33.500 ;
      RECT 40.700 30.700 43.150 33.500 ;
      RECT 13.175 34.710 15.175 36.300 ;
    LAYER met4 ;
      RECT 0.825 7.575 1.625 8.375 ;
      RECT 0.775 6.435 1.675 6.765 ;
      RECT 1.025 6.600 1.425 7.975 ;
      RECT 4.525 7.575 5.325 8.375 ;
      RECT 4.475 6.435 5.375 6.765 ;
      RECT 4.725 6.600 5.125 7.975 ;
      RECT 8.225 7.575 9.025 8.375 ;
      RECT 8.175 6.435 9.075 6.765 ;
      RECT 8.425 6.600 8.825 7.975 ;
      RECT 11.925 7.575 12.725 8.375 ;
      RECT 11.875 6.435 12.775 6.765 ;
      RECT 12.125 6.600 12.525 7.975 ;
      RECT 15.625 7.575 16.425 8.375 ;
      RECT 15.575 6.435 16.475 6.765 ;
      RECT 15.825 6.600 16.225 7.975 ;
      RECT 19.325 7.575 20.125 8.375 ;
      RECT 19.275 6.435 20.175 6.765 ;
      RECT 19.525 6.600 19.925 7.975 ;
      RECT 23.025 7.575 23.825 8.375 ;
      RECT 22.975 6.435 23.875 6.765 ;
      RECT 23.225 6.600 23.625 7.975 ;
      RECT 26.725 7.575 27.525 8.375 ;
      RECT 26.675 6.435 27.575 6.765 ;
      RECT 26.925 6.600 27.325 7.975 ;
      RECT 30.425 7.575 31.225 8.375 ;
      RECT 30.375 6.435 31.275 6.765 ;
      RECT 30.625 6.600 31.025 7.975 ;
      RECT 34.125 7.575 34.925 8.375 ;
      RECT 34.075 6.435 34.975 6.765 ;
      RECT 34.325 6.600 34.725 7.975 ;
      RECT 37.825 7.575 38.625 8.375 ;
      RECT 37.775 6.435 38.675 6.765 ;
      RECT 38.025 6.600 38.425 7.975 ;
      RECT 41.525 7.575 42.325 8.375 ;
      RECT 41.475 6.435 42.375 6.765 ;
      RECT 41.725 6.600 42.125 7.975 ;
      RECT 0.825 11.625 1.625 12.425 ;
      RECT 0.775 10.485 1.675 10.815 ;
      RECT 1.025 10.650 1.425 12.025 ;
      RECT 4.525 11.625 5.325 12.425 ;
      RECT 8.225 11.625 9.025 12.425 ;
      RECT 11.925 11.625 12.725 12.425 ;
      RECT 15.625 11.625 16.425 12.425 ;
      RECT 15.575 10.485 16.475 10.815 ;
      RECT 19.325 11.625 20.125 12.425 ;
      RECT 19.275 10.485 20.175 10.815 ;
      RECT 23.025 11.625 23.825 12.425 ;
      RECT 22.975 10.485 23.875 10.815 ;
      RECT 23.225 10.650 23.625 12.025 ;
      RECT 26.725 11.625 27.525 12.425 ;
      RECT 26.675 10.485 27.575 10.815 ;
      RECT 26.925 10.650 27.325 12.025 ;
      RECT 30.425 11.625 31.225 12.425 ;
      RECT 30.375 10.485 31.275 10.815 ;
      RECT 30.625 10.650 31.025 12.025 ;
      RECT 34.125 11.625 34.925 12.425 ;
      RECT 37.825 11.625 38.625 12.425 ;
      RECT 41.525 11.625 42.325 12.425 ;
      RECT 41.475 10.485 42.375 10.815 ;
      RECT 41.725 10.650 42.125 12.025 ;
      RECT 0.825 15.675 1.625 16.475 ;
      RECT 0.775 14.535 1.675 14.865 ;
      RECT 1.025 14.700 1.425 16.075 ;
      RECT 4.525 15.675 5.325 16.475 ;
      RECT 8.225 15.675 9.025 16.475 ;
      RECT 11.925 15.675 12.725 16.475 ;
      RECT 15.625 15.675 16.425 16.475 ;
      RECT 15.575 14.535 16.475 14.865 ;
      RECT 19.325 15.675 20.125 16.475 ;
      RECT 19.275 14.535 20.175 14.865 ;
      RECT 23.025 15.675 23.825 16.475 ;
      RECT 22.975 14.535 23.875 14.865 ;
      RECT 23.225 14.700 23.625 16.075 ;
      RECT 26.725 15.675 27.525 16.475 ;
      RECT 26.675 14.535 27.575 14.865 ;
      RECT 26.925 14.700 27.325 16.075 ;
      RECT 30.425 15.675 31.225 16.475 ;
      RECT 30.375 14.535 31.275 14.865 ;
      RECT 30.625 14.700 31.025 16.075 ;
      RECT 34.125 15.675 34.925 16.475 ;
      RECT 37.825 15.675 38.625 16.475 ;
      RECT 41.525 15.675 42.325 16.475 ;
      RECT 41.475 14.535 42.375 14.865 ;
      RECT 41.725 14.700 42.125 16.075 ;
      RECT 0.825 19.725 1.625 20.525 ;
      RECT 0.775 18.585 1.675 18.915 ;
      RECT 1.025 18.750 1.425 20.125 ;
      RECT 4.525 19.725 5.325 20.525 ;
      RECT 8.225 19.725 9.025 20.525 ;
      RECT 11.925 19.725 12.725 20.525 ;
      RECT 15.625 19.725 16.425 20.525 ;
      RECT 15.575 18.585 16.475 18.915 ;
      RECT 19.325 19.725 20.125 20.525 ;
      RECT 19.275 18.585 20.175 18.915 ;
      RECT 23.025 19.725 23.825 20.525 ;
      RECT 22.975 18.585 23.875 18.915 ;
      RECT 26.725 19.725 27.525 20.525 ;
      RECT 26.675 18.585 27.575 18.915 ;
      RECT 30.425 19.725 31.225 20.525 ;
      RECT 30.375 18.585 31.275 18.915 ;
      RECT 34.125 19.725 34.925 20.525 ;
      RECT 37.825 19.725 38.625 20.525 ;
      RECT 41.525 19.725 42.325 20.525 ;
      RECT 41.475 18.585 42.375 18.915 ;
      RECT 41.725 18.750 42.125 20.125 ;
      RECT 0.825 23.775 1.625 24.575 ;
      RECT 0.775 22.635 1.675 22.965 ;
      RECT 1.025 22.800 1.425 24.175 ;
      RECT 4.525 23.775 5.325 24.575 ;
      RECT 8.225 23.775 9.025 24.575 ;
      RECT 11.925 23.775 12.725 24.575 ;
      RECT 15.625 23.775 16.425 24.575 ;
      RECT 15.575 22.635 16.475 22.965 ;
      RECT 15.825 22.800 16.225 24.175 ;
      RECT 19.325 23.775 20.125 24.575 ;
      RECT 19.275 22.635 20.175 22.965 ;
      RECT 19.525 22.800 19.925 24.175 ;
      RECT 23.025 23.775 23.825 24.575 ;
      RECT 22.975 22.635 23.875 22.965 ;
      RECT 23.225 22.800 23.625 24.175 ;
      RECT 26.725 23.775 27.525 24.575 ;
      RECT 26.675 22.635 27.575 22.965 ;
      RECT 26.925 22.800 27.325 24.175 ;
      RECT 30.425 23.775 31.225 24.575 ;
      RECT 30.375 22.635 31.275 22.965 ;
      RECT 30.625 22.800 31.025 24.175 ;
      RECT 34.125 23.775 34.925 24.575 ;
      RECT 37.825 23.775 38.625 24.575 ;
      RECT 41.525 23.775 42.325 24.575 ;
      RECT 41.475 22.635 42.375 22.965 ;
      RECT 41.725 22.800 42.125 24.175 ;
      RECT 0.825 27.825 1.625 28.625 ;
      RECT 0.775 26.685 1.675 27.015 ;
      RECT 1.025 26.850 1.425 28.225 ;
      RECT 4.525 27.825 5.325 28.625 ;
      RECT 8.225 27.825 9.025 28.625 ;
      RECT 11.925 27.825 12.725 28.625 ;
      RECT 15.625 27.825 16.425 28.625 ;
      RECT 15.575 26.685 16.475 27.015 ;
      RECT 15.825 26.850 16.225 28.225 ;
      RECT 19.325 27.825 20.125 28.625 ;
      RECT 19.275 26.685 20.175 27.015 ;
      RECT 19.525 26.850 19.925 28.225 ;
      RECT 23.025 27.825 23.825 28.625 ;
      RECT 22.975 26.685 23.875 27.015 ;
      RECT 23.225 26.850 23.625 28.225 ;
      RECT 26.725 27.825 27.525 28.625 ;
      RECT 26.675 26.685 27.575 27.015 ;
      RECT 26.925 26.850 27.325 28.225 ;
      RECT 30.425 27.825 31.225 28.625 ;
      RECT 30.375 26.685 31.275 27.015 ;
      RECT 30.625 26.850 31.025 28.225 ;
      RECT 34.125 27.825 34.925 28.625 ;
      RECT 34.075 26.685 34.975 27.015 ;
      RECT 34.325 26.850 34.725 28.225 ;
      RECT 37.825 27.825 38.625 28.625 ;
      RECT 37.775 26.685 38.675 27.015 ;
      RECT 38.025 26.850 38.425 28.225 ;
      RECT 41.525 27.825 42.325 28.625 ;
      RECT 41.475 26.685 42.375 27.015 ;
      RECT 41.725 26.850 42.125 28.225 ;
      RECT 0.825 31.875 1.625 32.675 ;
      RECT 0.775 30.735 1.675 31.065 ;
      RECT 1.025 30.900 1.425 32.275 ;
      RECT 4.525 31.875 5.325 32.675 ;
      RECT 4.475 30.735 5.375 31.065 ;
      RECT 4.725 30.900 5.125 32.275 ;
      RECT 8.225 31.875 9.025 32.675 ;
      RECT 8.175 30.735 9.075 31.065 ;
      RECT 8.425 30.900 8.825 32.275 ;
      RECT 11.925 31.875 12.725 32.675 ;
      RECT 11.875 30.735 12.775 31.065 ;
      RECT 12.125 30.900 12.525 32.275 ;
      RECT 15.625 31.875 16.425 32.675 ;
      RECT 15.575 30.735 16.475 31.065 ;
      RECT 15.825 30.900 16.225 32.275 ;
      RECT 19.325 31.875 20.125 32.675 ;
      RECT 19.275 30.735 20.175 31.065 ;
      RECT 19.525 30.900 19.925 32.275 ;
      RECT 23.025 31.875 23.825 32.675 ;
      RECT 22.975 30.735 23.875 31.065 ;
      RECT 23.225 30.900 23.625 32.275 ;
      RECT 26.725 31.875 27.525 32.675 ;
      RECT 26.675 30.735 27.575 31.065 ;
      RECT 26.925 30.900 27.325 32.275 ;
      RECT 30.425 31.875 31.225 32.675 ;
      RECT 30.375 30.735 31.275 31.065 ;
      RECT 30.625 30.900 31.025 32.275 ;
      RECT 34.125 31.875 34.925 32.675 ;
      RECT 34.075 30.735 34.975 31.065 ;
      RECT 34.325 30.900 34.725 32.275 ;
      RECT 37.825 31.875 38.625 32.675 ;
      RECT 37.775 30.735 38.675 31.065 ;
      RECT 38.025 30.900 38.425 32.275 ;
      RECT 41.525 31.875 42.325 32.675 ;
      RECT 41.475 30.735 42.375 31.065 ;
      RECT 41.725 30.900 42.125 32.275 ;
      RECT 13.975 10.485 14.375 36.100 ;
      RECT 32.475 11.825 32.875 28.425 ;
      RECT 3.700 11.825 14.175 12.225 ;
      RECT 32.675 11.825 39.450 12.225 ;
      RECT 14.175 10.485 16.025 10.815 ;
      RECT 16.025 11.825 18.075 12.225 ;
      RECT 17.675 10.485 18.075 12.225 ;
      RECT 17.675 10.485 19.725 10.815 ;
      RECT 19.725 11.825 32.675 12.225 ;
      RECT 3.700 15.875 14.175 16.275 ;
      RECT 32.675 15.875 39.450 16.275 ;
      RECT 14.175 14.535 16.025 14.865 ;
      RECT 16.025 15.875 18.075 16.275 ;
      RECT 17.675 14.535 18.075 16.275 ;
      RECT 17.675 14.535 19.725 14.865 ;
      RECT 19.725 15.875 32.675 16.275 ;
      RECT 3.700 19.925 14.175 20.325 ;
      RECT 32.675 19.925 39.450 20.325 ;
      RECT 14.175 18.585 16.025 18.915 ;
      RECT 16.025 19.925 18.075 20.325 ;
      RECT 17.675 18.585 18.075 20.325 ;
      RECT 17.675 18.585 19.725 18.915 ;
      RECT 19.725 19.925 21.775 20.325 ;
      RECT 21.375 18.585 21.775 20.325 ;
      RECT 21.375 18.585 23.425 18.915 ;
      RECT 23.425 19.925 25.475 20.325 ;
      RECT 25.075 18.585 25.475 20.325 ;
      RECT 25.075 18.585 27.125 18.915 ;
      RECT 27.125 19.925 29.175 20.325 ;
      RECT 28.775 18.585 29.175 20.325 ;
      RECT 28.775 18.585 30.825 18.915 ;
      RECT 30.825 19.925 32.675 20.325 ;
      RECT 3.700 23.975 14.175 24.375 ;
      RECT 32.675 23.975 39.450 24.375 ;
      RECT 16.025 23.975 32.675 24.375 ;
      RECT 3.700 28.025 14.175 28.425 ;
      RECT 32.675 28.025 39.450 28.425 ;
      RECT 16.025 28.025 32.675 28.425 ;
      RECT 0.625 7.375 42.525 8.575 ;
      RECT 0.625 7.975 1.825 32.275 ;
      RECT 41.325 7.975 42.525 32.275 ;
      RECT 0.625 31.675 13.375 32.875 ;
      RECT 14.975 31.675 42.525 32.875 ;
      RECT 12.325 32.075 13.575 36.500 ;
      RECT 14.775 32.075 16.025 36.100 ;
    LAYER met5 ;
      RECT 0.000 6.400 14.975 36.500 ;
  END
END cdac8

END LIBRARY
