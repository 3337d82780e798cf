# written by python -m mazlay build from the sizing record
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO rgc_tia
  CLASS BLOCK ;
  FOREIGN rgc_tia ;
  ORIGIN 0.000 0.000 ;
  SIZE 45.600 BY 22.530 ;
  PIN VDD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.760 21.530 4.090 22.530 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.125 0.125 45.475 0.625 ;
    END
  END VSS
  PIN IN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 11.380 0.000 11.710 1.000 ;
    END
  END IN
  PIN OUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 20.770 21.530 21.100 22.530 ;
    END
  END OUT
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.070 0.000 5.400 1.000 ;
    END
  END IBIAS
  OBS
    LAYER li1 ;
      RECT 0.125 0.125 45.475 0.625 ;
      RECT 0.125 0.625 0.625 21.905 ;
      RECT 44.975 0.625 45.475 22.405 ;
      RECT 1.395 1.375 44.205 1.545 ;
      RECT 1.315 1.985 1.485 3.580 ;
      RECT 5.595 1.985 5.765 3.335 ;
      RECT 9.875 1.985 10.045 3.750 ;
      RECT 14.155 1.985 14.325 3.335 ;
      RECT 18.435 1.985 18.605 4.120 ;
      RECT 22.715 1.985 22.885 3.335 ;
      RECT 26.995 1.985 27.165 4.120 ;
      RECT 31.275 1.985 31.445 3.335 ;
      RECT 35.555 1.985 35.725 3.750 ;
      RECT 39.835 1.985 40.005 3.335 ;
      RECT 44.115 1.985 44.285 3.580 ;
      RECT 1.235 3.580 1.565 3.750 ;
      RECT 14.075 3.580 14.405 3.750 ;
      RECT 22.635 3.580 22.965 3.750 ;
      RECT 31.195 3.580 31.525 3.750 ;
      RECT 44.035 3.580 44.365 3.750 ;
      RECT 10.605 4.895 41.535 5.065 ;
      RECT 10.625 5.455 10.795 7.670 ;
      RECT 11.905 5.455 12.075 7.485 ;
      RECT 13.185 5.455 13.355 8.210 ;
      RECT 14.465 5.455 14.635 7.485 ;
      RECT 15.745 5.455 15.915 8.210 ;
      RECT 17.025 5.455 17.195 7.485 ;
      RECT 18.305 5.455 18.475 8.210 ;
      RECT 19.585 5.455 19.755 7.485 ;
      RECT 20.865 5.455 21.035 8.210 ;
      RECT 22.145 5.455 22.315 7.485 ;
      RECT 23.425 5.455 23.595 8.210 ;
      RECT 24.705 5.455 24.875 7.485 ;
      RECT 25.985 5.455 26.155 8.210 ;
      RECT 27.265 5.455 27.435 7.485 ;
      RECT 28.545 5.455 28.715 8.210 ;
      RECT 29.825 5.455 29.995 7.485 ;
      RECT 31.105 5.455 31.275 8.210 ;
      RECT 32.385 5.455 32.555 7.485 ;
      RECT 33.665 5.455 33.835 8.210 ;
      RECT 34.945 5.455 35.115 7.485 ;
      RECT 36.225 5.455 36.395 8.210 ;
      RECT 37.505 5.455 37.675 7.485 ;
      RECT 38.785 5.455 38.955 8.210 ;
      RECT 40.065 5.455 40.235 7.485 ;
      RECT 41.345 5.455 41.515 7.670 ;
      RECT 10.545 7.670 10.875 7.840 ;
      RECT 14.385 7.670 14.715 7.840 ;
      RECT 16.945 7.670 17.275 7.840 ;
      RECT 19.505 7.670 19.835 7.840 ;
      RECT 22.065 7.670 22.395 7.840 ;
      RECT 24.625 7.670 24.955 7.840 ;
      RECT 27.185 7.670 27.515 7.840 ;
      RECT 29.745 7.670 30.075 7.840 ;
      RECT 32.305 7.670 32.635 7.840 ;
      RECT 34.865 7.670 35.195 7.840 ;
      RECT 37.425 7.670 37.755 7.840 ;
      RECT 41.265 7.670 41.595 7.840 ;
      RECT 11.495 8.985 31.985 9.155 ;
      RECT 11.415 9.640 11.585 11.615 ;
      RECT 12.695 9.640 12.865 11.330 ;
      RECT 13.975 9.640 14.145 12.155 ;
      RECT 15.255 9.640 15.425 11.330 ;
      RECT 16.535 9.640 16.705 12.155 ;
      RECT 17.815 9.640 17.985 11.330 ;
      RECT 19.095 9.640 19.265 12.155 ;
      RECT 20.375 9.640 20.545 11.330 ;
      RECT 21.655 9.640 21.825 12.155 ;
      RECT 22.935 9.640 23.105 11.330 ;
      RECT 24.215 9.640 24.385 12.155 ;
      RECT 25.495 9.640 25.665 11.330 ;
      RECT 26.775 9.640 26.945 12.155 ;
      RECT 28.055 9.640 28.225 11.330 ;
      RECT 29.335 9.640 29.505 12.155 ;
      RECT 30.615 9.640 30.785 11.330 ;
      RECT 31.895 9.640 32.065 11.615 ;
      RECT 11.335 11.615 11.665 11.785 ;
      RECT 15.175 11.615 15.505 11.785 ;
      RECT 17.735 11.615 18.065 11.785 ;
      RECT 20.295 11.615 20.625 11.785 ;
      RECT 22.855 11.615 23.185 11.785 ;
      RECT 25.415 11.615 25.745 11.785 ;
      RECT 27.975 11.615 28.305 11.785 ;
      RECT 31.815 11.615 32.145 11.785 ;
      RECT 24.770 12.885 26.180 15.045 ;
      RECT 26.660 12.885 29.960 15.045 ;
      RECT 30.440 12.885 31.850 15.045 ;
      RECT 32.330 12.885 33.740 15.045 ;
      RECT 1.465 12.930 23.395 13.100 ;
      RECT 1.330 13.700 2.740 15.860 ;
      RECT 3.220 13.700 4.630 15.860 ;
      RECT 5.110 13.700 8.410 15.860 ;
      RECT 8.890 13.700 12.190 15.860 ;
      RECT 12.670 13.700 15.970 15.860 ;
      RECT 16.450 13.700 19.750 15.860 ;
      RECT 20.230 13.700 21.640 15.860 ;
      RECT 22.120 13.700 23.530 15.860 ;
      RECT 1.330 16.375 2.740 18.535 ;
      RECT 3.220 16.375 6.520 18.535 ;
      RECT 7.000 16.375 10.300 18.535 ;
      RECT 10.780 16.375 14.080 18.535 ;
      RECT 14.560 16.375 17.860 18.535 ;
      RECT 18.340 16.375 21.640 18.535 ;
      RECT 22.120 16.375 23.530 18.535 ;
      RECT 24.770 18.225 26.180 20.385 ;
      RECT 26.660 18.225 28.070 20.385 ;
      RECT 28.550 18.225 31.850 20.385 ;
      RECT 32.330 18.225 33.740 20.385 ;
      RECT 24.950 20.985 33.560 21.155 ;
      RECT 0.125 21.905 44.975 22.405 ;
    LAYER met1 ;
      RECT 0.125 0.625 0.625 1.345 ;
      RECT 44.975 0.625 45.475 22.405 ;
      RECT 0.125 1.345 44.975 1.575 ;
      RECT 0.125 1.575 0.625 1.785 ;
      RECT 0.125 1.785 44.975 2.015 ;
      RECT 0.125 2.015 0.625 4.865 ;
      RECT 1.285 2.015 1.515 3.165 ;
      RECT 5.565 2.015 5.795 3.165 ;
      RECT 14.125 2.015 14.355 3.165 ;
      RECT 22.685 2.015 22.915 3.165 ;
      RECT 31.245 2.015 31.475 3.165 ;
      RECT 39.805 2.015 40.035 3.165 ;
      RECT 44.085 2.015 44.315 3.165 ;
      RECT 9.845 2.155 10.075 3.165 ;
      RECT 18.405 2.155 18.635 3.165 ;
      RECT 26.965 2.155 27.195 3.165 ;
      RECT 35.525 2.155 35.755 3.165 ;
      RECT 5.075 3.550 5.395 3.870 ;
      RECT 5.395 3.550 40.065 3.780 ;
      RECT 5.535 3.920 40.065 4.150 ;
      RECT 11.385 4.150 11.705 4.240 ;
      RECT 0.125 4.865 44.975 5.095 ;
      RECT 0.125 5.095 0.625 5.235 ;
      RECT 0.125 5.235 44.975 5.465 ;
      RECT 0.125 5.465 0.625 8.955 ;
      RECT 10.595 5.465 10.825 7.335 ;
      RECT 11.875 5.465 12.105 7.335 ;
      RECT 14.435 5.465 14.665 7.335 ;
      RECT 16.995 5.465 17.225 7.335 ;
      RECT 19.555 5.465 19.785 7.335 ;
      RECT 22.115 5.465 22.345 7.335 ;
      RECT 24.675 5.465 24.905 7.335 ;
      RECT 27.235 5.465 27.465 7.335 ;
      RECT 29.795 5.465 30.025 7.335 ;
      RECT 32.355 5.465 32.585 7.335 ;
      RECT 34.915 5.465 35.145 7.335 ;
      RECT 37.475 5.465 37.705 7.335 ;
      RECT 40.035 5.465 40.265 7.335 ;
      RECT 41.315 5.465 41.545 7.335 ;
      RECT 13.155 5.605 13.385 7.335 ;
      RECT 15.715 5.605 15.945 7.335 ;
      RECT 18.275 5.605 18.505 7.335 ;
      RECT 20.835 5.605 21.065 7.335 ;
      RECT 23.395 5.605 23.625 7.335 ;
      RECT 25.955 5.605 26.185 7.335 ;
      RECT 28.515 5.605 28.745 7.335 ;
      RECT 31.075 5.605 31.305 7.335 ;
      RECT 33.635 5.605 33.865 7.335 ;
      RECT 36.195 5.605 36.425 7.335 ;
      RECT 38.755 5.605 38.985 7.335 ;
      RECT 11.385 7.640 11.705 7.960 ;
      RECT 11.705 7.640 40.295 7.870 ;
      RECT 11.845 8.010 40.295 8.240 ;
      RECT 30.985 8.240 31.305 8.330 ;
      RECT 0.125 8.955 44.975 9.185 ;
      RECT 0.125 9.185 0.625 13.130 ;
      RECT 11.385 9.340 11.705 9.660 ;
      RECT 11.705 9.430 31.865 9.660 ;
      RECT 31.865 9.430 32.095 11.170 ;
      RECT 11.385 9.660 11.615 11.170 ;
      RECT 12.665 9.660 12.895 11.170 ;
      RECT 15.225 9.660 15.455 11.170 ;
      RECT 17.785 9.660 18.015 11.170 ;
      RECT 20.345 9.660 20.575 11.170 ;
      RECT 22.905 9.660 23.135 11.170 ;
      RECT 25.465 9.660 25.695 11.170 ;
      RECT 28.025 9.660 28.255 11.170 ;
      RECT 30.585 9.660 30.815 11.170 ;
      RECT 13.945 9.800 14.175 11.170 ;
      RECT 16.505 9.800 16.735 11.170 ;
      RECT 19.065 9.800 19.295 11.170 ;
      RECT 21.625 9.800 21.855 11.170 ;
      RECT 24.185 9.800 24.415 11.170 ;
      RECT 26.745 9.800 26.975 11.170 ;
      RECT 29.305 9.800 29.535 11.170 ;
      RECT 12.635 11.585 30.985 11.815 ;
      RECT 30.985 11.585 31.305 11.905 ;
      RECT 12.635 11.955 30.845 12.185 ;
      RECT 20.775 12.185 21.095 12.275 ;
      RECT 24.770 12.885 26.180 20.955 ;
      RECT 26.660 12.885 29.960 15.045 ;
      RECT 30.440 12.885 31.850 15.045 ;
      RECT 32.330 12.885 33.740 20.955 ;
      RECT 0.625 12.900 23.730 13.130 ;
      RECT 0.125 13.130 0.625 21.905 ;
      RECT 1.330 13.130 2.740 18.535 ;
      RECT 22.120 13.130 23.530 18.535 ;
      RECT 3.220 13.700 4.630 15.860 ;
      RECT 5.110 13.700 8.410 15.860 ;
      RECT 8.890 13.700 12.190 15.860 ;
      RECT 12.670 13.700 15.970 15.860 ;
      RECT 16.450 13.700 19.750 15.860 ;
      RECT 20.230 13.700 21.640 15.860 ;
      RECT 3.220 16.375 6.520 18.535 ;
      RECT 7.000 16.375 10.300 18.535 ;
      RECT 10.780 16.375 14.080 18.535 ;
      RECT 14.560 16.375 17.860 18.535 ;
      RECT 18.340 16.375 21.640 18.535 ;
      RECT 26.660 18.225 28.070 20.385 ;
      RECT 28.550 18.225 31.850 20.385 ;
      RECT 24.570 20.955 44.975 21.185 ;
      RECT 0.125 21.905 44.975 22.405 ;
    LAYER met2 ;
      RECT 5.050 3.525 5.420 3.895 ;
      RECT 11.360 3.895 11.730 4.265 ;
      RECT 11.360 7.615 11.730 7.985 ;
      RECT 30.960 7.985 31.330 8.355 ;
      RECT 11.360 9.315 11.730 9.685 ;
      RECT 30.960 11.560 31.330 11.930 ;
      RECT 20.750 11.930 21.120 12.300 ;
      RECT 30.960 13.780 31.330 14.150 ;
      RECT 3.740 14.595 4.110 14.965 ;
      RECT 20.750 14.595 21.120 14.965 ;
      RECT 3.740 19.120 4.110 19.140 ;
      RECT 27.180 19.120 27.550 19.490 ;
      RECT 3.740 19.140 27.180 19.470 ;
      RECT 3.740 19.470 4.110 19.490 ;
    LAYER met3 ;
      RECT 5.070 1.000 5.400 3.875 ;
      RECT 11.380 1.000 11.710 9.665 ;
      RECT 30.980 8.005 31.310 14.130 ;
      RECT 20.770 11.950 21.100 21.530 ;
      RECT 3.760 14.615 4.090 21.530 ;
  END
END rgc_tia

END LIBRARY
