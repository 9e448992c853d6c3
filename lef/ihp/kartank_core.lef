# Written by kartank build from the layout of kartank_core; rebuild it rather than edit it.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO kartank_core
  CLASS BLOCK ;
  FOREIGN kartank_core 0 0 ;
  ORIGIN 0 0 ;
  SIZE 50.21 BY 67.21 ;
  PIN outp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 19.99 0.03 21.99 18.95 ;
    END
  END outp
  PIN outn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 25.99 0.03 27.99 18.95 ;
    END
  END outn
  PIN ctap
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 42.21 22.45 44.21 66.71 ;
    END
  END ctap
  PIN en
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 48.21 22.45 50.21 66.71 ;
    END
  END en
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 45.21 22.45 47.21 66.71 ;
    END
  END ibias
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 39.21 22.45 41.21 66.71 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 22.99 0.03 24.99 18.95 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.5 0.03 18.99 0.53 ;
      RECT 0.5 0.53 1 18.45 ;
      RECT 18.49 0.53 18.99 18.95 ;
      RECT 3 2.09 4.145 2.35 ;
      RECT 5.01 2.09 6.58 2.35 ;
      RECT 7.53 2.09 9.1 2.35 ;
      RECT 10.05 2.09 11.62 2.35 ;
      RECT 12.57 2.09 14.14 2.35 ;
      RECT 15.09 2.09 16.235 2.35 ;
      RECT 3 2.35 3.29 8.71 ;
      RECT 5.01 2.35 5.3 8.71 ;
      RECT 7.53 2.35 7.82 8.71 ;
      RECT 10.05 2.35 10.34 8.71 ;
      RECT 12.57 2.35 12.86 8.71 ;
      RECT 15.09 2.35 15.38 8.71 ;
      RECT 3.66 2.53 3.82 5.385 ;
      RECT 4.17 2.53 4.33 5.385 ;
      RECT 5.67 2.53 5.83 5.385 ;
      RECT 6.18 2.53 6.34 3.885 ;
      RECT 6.69 2.53 6.85 5.385 ;
      RECT 8.19 2.53 8.35 5.385 ;
      RECT 8.7 2.53 8.86 6.885 ;
      RECT 9.21 2.53 9.37 5.385 ;
      RECT 10.71 2.53 10.87 5.385 ;
      RECT 11.22 2.53 11.38 6.885 ;
      RECT 11.73 2.53 11.89 5.385 ;
      RECT 13.23 2.53 13.39 5.385 ;
      RECT 13.74 2.53 13.9 3.885 ;
      RECT 14.25 2.53 14.41 5.385 ;
      RECT 15.75 2.53 15.91 5.385 ;
      RECT 16.26 2.53 16.42 5.385 ;
      RECT 6.155 3.885 6.365 4.175 ;
      RECT 13.715 3.885 13.925 4.175 ;
      RECT 6.18 4.175 6.34 8.53 ;
      RECT 13.74 4.175 13.9 8.53 ;
      RECT 3.635 5.385 3.845 5.675 ;
      RECT 4.145 5.385 4.355 5.675 ;
      RECT 5.645 5.385 5.855 5.675 ;
      RECT 6.665 5.385 6.875 5.675 ;
      RECT 8.165 5.385 8.375 5.675 ;
      RECT 9.185 5.385 9.395 5.675 ;
      RECT 10.685 5.385 10.895 5.675 ;
      RECT 11.705 5.385 11.915 5.675 ;
      RECT 13.205 5.385 13.415 5.675 ;
      RECT 14.225 5.385 14.435 5.675 ;
      RECT 15.725 5.385 15.935 5.675 ;
      RECT 16.235 5.385 16.445 5.675 ;
      RECT 3.66 5.675 3.82 8.53 ;
      RECT 4.17 5.675 4.33 8.53 ;
      RECT 5.67 5.675 5.83 8.53 ;
      RECT 6.69 5.675 6.85 8.53 ;
      RECT 8.19 5.675 8.35 8.53 ;
      RECT 9.21 5.675 9.37 8.53 ;
      RECT 10.71 5.675 10.87 8.53 ;
      RECT 11.73 5.675 11.89 8.53 ;
      RECT 13.23 5.675 13.39 8.53 ;
      RECT 14.25 5.675 14.41 8.53 ;
      RECT 15.75 5.675 15.91 8.53 ;
      RECT 16.26 5.675 16.42 8.53 ;
      RECT 8.675 6.885 8.885 7.175 ;
      RECT 11.195 6.885 11.405 7.175 ;
      RECT 8.7 7.175 8.86 8.53 ;
      RECT 11.22 7.175 11.38 8.53 ;
      RECT 3 8.71 4.145 8.97 ;
      RECT 5.01 8.71 6.58 8.97 ;
      RECT 7.53 8.71 9.1 8.97 ;
      RECT 10.05 8.71 11.62 8.97 ;
      RECT 12.57 8.71 14.14 8.97 ;
      RECT 15.09 8.71 16.235 8.97 ;
      RECT 3 10.01 4.145 10.27 ;
      RECT 5.01 10.01 6.58 10.27 ;
      RECT 7.53 10.01 9.1 10.27 ;
      RECT 10.05 10.01 11.62 10.27 ;
      RECT 12.57 10.01 14.14 10.27 ;
      RECT 15.09 10.01 16.235 10.27 ;
      RECT 3 10.27 3.29 16.63 ;
      RECT 5.01 10.27 5.3 16.63 ;
      RECT 7.53 10.27 7.82 16.63 ;
      RECT 10.05 10.27 10.34 16.63 ;
      RECT 12.57 10.27 12.86 16.63 ;
      RECT 15.09 10.27 15.38 16.63 ;
      RECT 3.66 10.45 3.82 13.305 ;
      RECT 4.17 10.45 4.33 13.305 ;
      RECT 5.67 10.45 5.83 13.305 ;
      RECT 6.18 10.45 6.34 14.805 ;
      RECT 6.69 10.45 6.85 13.305 ;
      RECT 8.19 10.45 8.35 13.305 ;
      RECT 8.7 10.45 8.86 11.805 ;
      RECT 9.21 10.45 9.37 13.305 ;
      RECT 10.71 10.45 10.87 13.305 ;
      RECT 11.22 10.45 11.38 11.805 ;
      RECT 11.73 10.45 11.89 13.305 ;
      RECT 13.23 10.45 13.39 13.305 ;
      RECT 13.74 10.45 13.9 14.805 ;
      RECT 14.25 10.45 14.41 13.305 ;
      RECT 15.75 10.45 15.91 13.305 ;
      RECT 16.26 10.45 16.42 13.305 ;
      RECT 8.675 11.805 8.885 12.095 ;
      RECT 11.195 11.805 11.405 12.095 ;
      RECT 8.7 12.095 8.86 16.45 ;
      RECT 11.22 12.095 11.38 16.45 ;
      RECT 3.635 13.305 3.845 13.595 ;
      RECT 4.145 13.305 4.355 13.595 ;
      RECT 5.645 13.305 5.855 13.595 ;
      RECT 6.665 13.305 6.875 13.595 ;
      RECT 8.165 13.305 8.375 13.595 ;
      RECT 9.185 13.305 9.395 13.595 ;
      RECT 10.685 13.305 10.895 13.595 ;
      RECT 11.705 13.305 11.915 13.595 ;
      RECT 13.205 13.305 13.415 13.595 ;
      RECT 14.225 13.305 14.435 13.595 ;
      RECT 15.725 13.305 15.935 13.595 ;
      RECT 16.235 13.305 16.445 13.595 ;
      RECT 3.66 13.595 3.82 16.45 ;
      RECT 4.17 13.595 4.33 16.45 ;
      RECT 5.67 13.595 5.83 16.45 ;
      RECT 6.69 13.595 6.85 16.45 ;
      RECT 8.19 13.595 8.35 16.45 ;
      RECT 9.21 13.595 9.37 16.45 ;
      RECT 10.71 13.595 10.87 16.45 ;
      RECT 11.73 13.595 11.89 16.45 ;
      RECT 13.23 13.595 13.39 16.45 ;
      RECT 14.25 13.595 14.41 16.45 ;
      RECT 15.75 13.595 15.91 16.45 ;
      RECT 16.26 13.595 16.42 16.45 ;
      RECT 6.155 14.805 6.365 15.095 ;
      RECT 13.715 14.805 13.925 15.095 ;
      RECT 6.18 15.095 6.34 16.45 ;
      RECT 13.74 15.095 13.9 16.45 ;
      RECT 3 16.63 4.145 16.89 ;
      RECT 5.01 16.63 6.58 16.89 ;
      RECT 7.53 16.63 9.1 16.89 ;
      RECT 10.05 16.63 11.62 16.89 ;
      RECT 12.57 16.63 14.14 16.89 ;
      RECT 15.09 16.63 16.235 16.89 ;
      RECT 0.5 18.45 18.49 18.95 ;
      RECT 0.5 22.45 38.21 22.95 ;
      RECT 0.5 22.95 1 44.33 ;
      RECT 37.71 22.95 38.21 66.21 ;
      RECT 3 24.51 4.43 24.77 ;
      RECT 5.38 24.51 6.81 24.77 ;
      RECT 7.76 24.51 9.19 24.77 ;
      RECT 10.14 24.51 11.57 24.77 ;
      RECT 12.52 24.51 13.95 24.77 ;
      RECT 14.9 24.51 16.33 24.77 ;
      RECT 17.28 24.51 18.71 24.77 ;
      RECT 19.66 24.51 21.09 24.77 ;
      RECT 22.04 24.51 23.47 24.77 ;
      RECT 24.42 24.51 25.85 24.77 ;
      RECT 26.8 24.51 28.23 24.77 ;
      RECT 29.18 24.51 30.61 24.77 ;
      RECT 31.56 24.51 32.99 24.77 ;
      RECT 33.94 24.51 35.37 24.77 ;
      RECT 3 24.77 3.29 33.13 ;
      RECT 5.38 24.77 5.67 33.13 ;
      RECT 7.76 24.77 8.05 33.13 ;
      RECT 10.14 24.77 10.43 33.13 ;
      RECT 12.52 24.77 12.81 33.13 ;
      RECT 14.9 24.77 15.19 33.13 ;
      RECT 17.28 24.77 17.57 33.13 ;
      RECT 19.66 24.77 19.95 33.13 ;
      RECT 22.04 24.77 22.33 33.13 ;
      RECT 24.42 24.77 24.71 33.13 ;
      RECT 26.8 24.77 27.09 33.13 ;
      RECT 29.18 24.77 29.47 33.13 ;
      RECT 31.56 24.77 31.85 33.13 ;
      RECT 33.94 24.77 34.23 33.13 ;
      RECT 3.66 24.95 3.82 26.805 ;
      RECT 4.54 24.95 4.7 28.805 ;
      RECT 6.04 24.95 6.2 26.805 ;
      RECT 6.92 24.95 7.08 28.805 ;
      RECT 8.42 24.95 8.58 26.805 ;
      RECT 9.3 24.95 9.46 28.805 ;
      RECT 10.8 24.95 10.96 26.805 ;
      RECT 11.68 24.95 11.84 28.805 ;
      RECT 13.18 24.95 13.34 26.805 ;
      RECT 14.06 24.95 14.22 28.805 ;
      RECT 15.56 24.95 15.72 26.805 ;
      RECT 16.44 24.95 16.6 28.805 ;
      RECT 17.94 24.95 18.1 26.805 ;
      RECT 18.82 24.95 18.98 28.805 ;
      RECT 20.32 24.95 20.48 26.805 ;
      RECT 21.2 24.95 21.36 28.805 ;
      RECT 22.7 24.95 22.86 26.805 ;
      RECT 23.58 24.95 23.74 28.805 ;
      RECT 25.08 24.95 25.24 26.805 ;
      RECT 25.96 24.95 26.12 28.805 ;
      RECT 27.46 24.95 27.62 26.805 ;
      RECT 28.34 24.95 28.5 28.805 ;
      RECT 29.84 24.95 30 26.805 ;
      RECT 30.72 24.95 30.88 28.805 ;
      RECT 32.22 24.95 32.38 26.805 ;
      RECT 33.1 24.95 33.26 28.805 ;
      RECT 34.6 24.95 34.76 26.805 ;
      RECT 35.48 24.95 35.64 28.805 ;
      RECT 3.635 26.805 3.845 27.095 ;
      RECT 6.015 26.805 6.225 27.095 ;
      RECT 8.395 26.805 8.605 27.095 ;
      RECT 10.775 26.805 10.985 27.095 ;
      RECT 13.155 26.805 13.365 27.095 ;
      RECT 15.535 26.805 15.745 27.095 ;
      RECT 17.915 26.805 18.125 27.095 ;
      RECT 20.295 26.805 20.505 27.095 ;
      RECT 22.675 26.805 22.885 27.095 ;
      RECT 25.055 26.805 25.265 27.095 ;
      RECT 27.435 26.805 27.645 27.095 ;
      RECT 29.815 26.805 30.025 27.095 ;
      RECT 32.195 26.805 32.405 27.095 ;
      RECT 34.575 26.805 34.785 27.095 ;
      RECT 3.66 27.095 3.82 32.95 ;
      RECT 6.04 27.095 6.2 32.95 ;
      RECT 8.42 27.095 8.58 32.95 ;
      RECT 10.8 27.095 10.96 32.95 ;
      RECT 13.18 27.095 13.34 32.95 ;
      RECT 15.56 27.095 15.72 32.95 ;
      RECT 17.94 27.095 18.1 32.95 ;
      RECT 20.32 27.095 20.48 32.95 ;
      RECT 22.7 27.095 22.86 32.95 ;
      RECT 25.08 27.095 25.24 32.95 ;
      RECT 27.46 27.095 27.62 32.95 ;
      RECT 29.84 27.095 30 32.95 ;
      RECT 32.22 27.095 32.38 32.95 ;
      RECT 34.6 27.095 34.76 32.95 ;
      RECT 4.515 28.805 4.725 29.095 ;
      RECT 6.895 28.805 7.105 29.095 ;
      RECT 9.275 28.805 9.485 29.095 ;
      RECT 11.655 28.805 11.865 29.095 ;
      RECT 14.035 28.805 14.245 29.095 ;
      RECT 16.415 28.805 16.625 29.095 ;
      RECT 18.795 28.805 19.005 29.095 ;
      RECT 21.175 28.805 21.385 29.095 ;
      RECT 23.555 28.805 23.765 29.095 ;
      RECT 25.935 28.805 26.145 29.095 ;
      RECT 28.315 28.805 28.525 29.095 ;
      RECT 30.695 28.805 30.905 29.095 ;
      RECT 33.075 28.805 33.285 29.095 ;
      RECT 35.455 28.805 35.665 29.095 ;
      RECT 4.54 29.095 4.7 32.95 ;
      RECT 6.92 29.095 7.08 32.95 ;
      RECT 9.3 29.095 9.46 32.95 ;
      RECT 11.68 29.095 11.84 32.95 ;
      RECT 14.06 29.095 14.22 32.95 ;
      RECT 16.44 29.095 16.6 32.95 ;
      RECT 18.82 29.095 18.98 32.95 ;
      RECT 21.2 29.095 21.36 32.95 ;
      RECT 23.58 29.095 23.74 32.95 ;
      RECT 25.96 29.095 26.12 32.95 ;
      RECT 28.34 29.095 28.5 32.95 ;
      RECT 30.72 29.095 30.88 32.95 ;
      RECT 33.1 29.095 33.26 32.95 ;
      RECT 35.48 29.095 35.64 32.95 ;
      RECT 3 33.13 4.43 33.39 ;
      RECT 5.38 33.13 6.81 33.39 ;
      RECT 7.76 33.13 9.19 33.39 ;
      RECT 10.14 33.13 11.57 33.39 ;
      RECT 12.52 33.13 13.95 33.39 ;
      RECT 14.9 33.13 16.33 33.39 ;
      RECT 17.28 33.13 18.71 33.39 ;
      RECT 19.66 33.13 21.09 33.39 ;
      RECT 22.04 33.13 23.47 33.39 ;
      RECT 24.42 33.13 25.85 33.39 ;
      RECT 26.8 33.13 28.23 33.39 ;
      RECT 29.18 33.13 30.61 33.39 ;
      RECT 31.56 33.13 32.99 33.39 ;
      RECT 33.94 33.13 35.37 33.39 ;
      RECT 3 34.43 4.43 34.69 ;
      RECT 5.38 34.43 6.81 34.69 ;
      RECT 7.76 34.43 9.19 34.69 ;
      RECT 10.14 34.43 11.57 34.69 ;
      RECT 12.52 34.43 13.95 34.69 ;
      RECT 14.9 34.43 16.33 34.69 ;
      RECT 17.28 34.43 18.71 34.69 ;
      RECT 19.66 34.43 21.09 34.69 ;
      RECT 22.04 34.43 23.47 34.69 ;
      RECT 24.42 34.43 25.85 34.69 ;
      RECT 26.8 34.43 28.23 34.69 ;
      RECT 29.18 34.43 30.61 34.69 ;
      RECT 31.56 34.43 32.99 34.69 ;
      RECT 33.94 34.43 35.37 34.69 ;
      RECT 3 34.69 3.29 43.05 ;
      RECT 5.38 34.69 5.67 43.05 ;
      RECT 7.76 34.69 8.05 43.05 ;
      RECT 10.14 34.69 10.43 43.05 ;
      RECT 12.52 34.69 12.81 43.05 ;
      RECT 14.9 34.69 15.19 43.05 ;
      RECT 17.28 34.69 17.57 43.05 ;
      RECT 19.66 34.69 19.95 43.05 ;
      RECT 22.04 34.69 22.33 43.05 ;
      RECT 24.42 34.69 24.71 43.05 ;
      RECT 26.8 34.69 27.09 43.05 ;
      RECT 29.18 34.69 29.47 43.05 ;
      RECT 31.56 34.69 31.85 43.05 ;
      RECT 33.94 34.69 34.23 43.05 ;
      RECT 3.66 34.87 3.82 36.725 ;
      RECT 4.54 34.87 4.7 38.725 ;
      RECT 6.04 34.87 6.2 36.725 ;
      RECT 6.92 34.87 7.08 38.725 ;
      RECT 8.42 34.87 8.58 36.725 ;
      RECT 9.3 34.87 9.46 38.725 ;
      RECT 10.8 34.87 10.96 36.725 ;
      RECT 11.68 34.87 11.84 38.725 ;
      RECT 13.18 34.87 13.34 36.725 ;
      RECT 14.06 34.87 14.22 38.725 ;
      RECT 15.56 34.87 15.72 36.725 ;
      RECT 16.44 34.87 16.6 38.725 ;
      RECT 17.94 34.87 18.1 36.725 ;
      RECT 18.82 34.87 18.98 40.725 ;
      RECT 20.32 34.87 20.48 36.725 ;
      RECT 21.2 34.87 21.36 40.725 ;
      RECT 22.7 34.87 22.86 36.725 ;
      RECT 23.58 34.87 23.74 38.725 ;
      RECT 25.08 34.87 25.24 36.725 ;
      RECT 25.96 34.87 26.12 38.725 ;
      RECT 27.46 34.87 27.62 36.725 ;
      RECT 28.34 34.87 28.5 38.725 ;
      RECT 29.84 34.87 30 36.725 ;
      RECT 30.72 34.87 30.88 38.725 ;
      RECT 32.22 34.87 32.38 36.725 ;
      RECT 33.1 34.87 33.26 38.725 ;
      RECT 34.6 34.87 34.76 36.725 ;
      RECT 35.48 34.87 35.64 38.725 ;
      RECT 3.635 36.725 3.845 37.015 ;
      RECT 6.015 36.725 6.225 37.015 ;
      RECT 8.395 36.725 8.605 37.015 ;
      RECT 10.775 36.725 10.985 37.015 ;
      RECT 13.155 36.725 13.365 37.015 ;
      RECT 15.535 36.725 15.745 37.015 ;
      RECT 17.915 36.725 18.125 37.015 ;
      RECT 20.295 36.725 20.505 37.015 ;
      RECT 22.675 36.725 22.885 37.015 ;
      RECT 25.055 36.725 25.265 37.015 ;
      RECT 27.435 36.725 27.645 37.015 ;
      RECT 29.815 36.725 30.025 37.015 ;
      RECT 32.195 36.725 32.405 37.015 ;
      RECT 34.575 36.725 34.785 37.015 ;
      RECT 3.66 37.015 3.82 42.87 ;
      RECT 6.04 37.015 6.2 42.87 ;
      RECT 8.42 37.015 8.58 42.87 ;
      RECT 10.8 37.015 10.96 42.87 ;
      RECT 13.18 37.015 13.34 42.87 ;
      RECT 15.56 37.015 15.72 42.87 ;
      RECT 17.94 37.015 18.1 42.87 ;
      RECT 20.32 37.015 20.48 42.87 ;
      RECT 22.7 37.015 22.86 42.87 ;
      RECT 25.08 37.015 25.24 42.87 ;
      RECT 27.46 37.015 27.62 42.87 ;
      RECT 29.84 37.015 30 42.87 ;
      RECT 32.22 37.015 32.38 42.87 ;
      RECT 34.6 37.015 34.76 42.87 ;
      RECT 4.515 38.725 4.725 39.015 ;
      RECT 6.895 38.725 7.105 39.015 ;
      RECT 9.275 38.725 9.485 39.015 ;
      RECT 11.655 38.725 11.865 39.015 ;
      RECT 14.035 38.725 14.245 39.015 ;
      RECT 16.415 38.725 16.625 39.015 ;
      RECT 23.555 38.725 23.765 39.015 ;
      RECT 25.935 38.725 26.145 39.015 ;
      RECT 28.315 38.725 28.525 39.015 ;
      RECT 30.695 38.725 30.905 39.015 ;
      RECT 33.075 38.725 33.285 39.015 ;
      RECT 35.455 38.725 35.665 39.015 ;
      RECT 4.54 39.015 4.7 42.87 ;
      RECT 6.92 39.015 7.08 42.87 ;
      RECT 9.3 39.015 9.46 42.87 ;
      RECT 11.68 39.015 11.84 42.87 ;
      RECT 14.06 39.015 14.22 42.87 ;
      RECT 16.44 39.015 16.6 42.87 ;
      RECT 23.58 39.015 23.74 42.87 ;
      RECT 25.96 39.015 26.12 42.87 ;
      RECT 28.34 39.015 28.5 42.87 ;
      RECT 30.72 39.015 30.88 42.87 ;
      RECT 33.1 39.015 33.26 42.87 ;
      RECT 35.48 39.015 35.64 42.87 ;
      RECT 18.795 40.725 19.005 41.015 ;
      RECT 21.175 40.725 21.385 41.015 ;
      RECT 18.82 41.015 18.98 42.87 ;
      RECT 21.2 41.015 21.36 42.87 ;
      RECT 3 43.05 4.43 43.31 ;
      RECT 5.38 43.05 6.81 43.31 ;
      RECT 7.76 43.05 9.19 43.31 ;
      RECT 10.14 43.05 11.57 43.31 ;
      RECT 12.52 43.05 13.95 43.31 ;
      RECT 14.9 43.05 16.33 43.31 ;
      RECT 17.28 43.05 18.71 43.31 ;
      RECT 19.66 43.05 21.09 43.31 ;
      RECT 22.04 43.05 23.47 43.31 ;
      RECT 24.42 43.05 25.85 43.31 ;
      RECT 26.8 43.05 28.23 43.31 ;
      RECT 29.18 43.05 30.61 43.31 ;
      RECT 31.56 43.05 32.99 43.31 ;
      RECT 33.94 43.05 35.37 43.31 ;
      RECT 0.5 44.33 37.71 44.83 ;
      RECT 0.5 44.83 1 66.21 ;
      RECT 3 45.85 4.43 46.11 ;
      RECT 5.38 45.85 6.81 46.11 ;
      RECT 7.76 45.85 9.19 46.11 ;
      RECT 10.14 45.85 11.57 46.11 ;
      RECT 12.52 45.85 13.95 46.11 ;
      RECT 14.9 45.85 16.33 46.11 ;
      RECT 17.28 45.85 18.71 46.11 ;
      RECT 19.66 45.85 21.09 46.11 ;
      RECT 22.04 45.85 23.47 46.11 ;
      RECT 24.42 45.85 25.85 46.11 ;
      RECT 26.8 45.85 28.23 46.11 ;
      RECT 29.18 45.85 30.61 46.11 ;
      RECT 31.56 45.85 32.99 46.11 ;
      RECT 33.94 45.85 35.37 46.11 ;
      RECT 3 46.11 3.29 54.47 ;
      RECT 5.38 46.11 5.67 54.47 ;
      RECT 7.76 46.11 8.05 54.47 ;
      RECT 10.14 46.11 10.43 54.47 ;
      RECT 12.52 46.11 12.81 54.47 ;
      RECT 14.9 46.11 15.19 54.47 ;
      RECT 17.28 46.11 17.57 54.47 ;
      RECT 19.66 46.11 19.95 54.47 ;
      RECT 22.04 46.11 22.33 54.47 ;
      RECT 24.42 46.11 24.71 54.47 ;
      RECT 26.8 46.11 27.09 54.47 ;
      RECT 29.18 46.11 29.47 54.47 ;
      RECT 31.56 46.11 31.85 54.47 ;
      RECT 33.94 46.11 34.23 54.47 ;
      RECT 3.66 46.29 3.82 48.145 ;
      RECT 4.54 46.29 4.7 50.145 ;
      RECT 6.04 46.29 6.2 48.145 ;
      RECT 6.92 46.29 7.08 50.145 ;
      RECT 8.42 46.29 8.58 48.145 ;
      RECT 9.3 46.29 9.46 50.145 ;
      RECT 10.8 46.29 10.96 48.145 ;
      RECT 11.68 46.29 11.84 50.145 ;
      RECT 13.18 46.29 13.34 48.145 ;
      RECT 14.06 46.29 14.22 50.145 ;
      RECT 15.56 46.29 15.72 48.145 ;
      RECT 16.44 46.29 16.6 50.145 ;
      RECT 17.94 46.29 18.1 48.145 ;
      RECT 18.82 46.29 18.98 50.145 ;
      RECT 20.32 46.29 20.48 48.145 ;
      RECT 21.2 46.29 21.36 50.145 ;
      RECT 22.7 46.29 22.86 48.145 ;
      RECT 23.58 46.29 23.74 50.145 ;
      RECT 25.08 46.29 25.24 48.145 ;
      RECT 25.96 46.29 26.12 50.145 ;
      RECT 27.46 46.29 27.62 48.145 ;
      RECT 28.34 46.29 28.5 50.145 ;
      RECT 29.84 46.29 30 48.145 ;
      RECT 30.72 46.29 30.88 50.145 ;
      RECT 32.22 46.29 32.38 48.145 ;
      RECT 33.1 46.29 33.26 50.145 ;
      RECT 34.6 46.29 34.76 48.145 ;
      RECT 35.48 46.29 35.64 50.145 ;
      RECT 3.635 48.145 3.845 48.435 ;
      RECT 6.015 48.145 6.225 48.435 ;
      RECT 8.395 48.145 8.605 48.435 ;
      RECT 10.775 48.145 10.985 48.435 ;
      RECT 13.155 48.145 13.365 48.435 ;
      RECT 15.535 48.145 15.745 48.435 ;
      RECT 17.915 48.145 18.125 48.435 ;
      RECT 20.295 48.145 20.505 48.435 ;
      RECT 22.675 48.145 22.885 48.435 ;
      RECT 25.055 48.145 25.265 48.435 ;
      RECT 27.435 48.145 27.645 48.435 ;
      RECT 29.815 48.145 30.025 48.435 ;
      RECT 32.195 48.145 32.405 48.435 ;
      RECT 34.575 48.145 34.785 48.435 ;
      RECT 3.66 48.435 3.82 54.29 ;
      RECT 6.04 48.435 6.2 54.29 ;
      RECT 8.42 48.435 8.58 54.29 ;
      RECT 10.8 48.435 10.96 54.29 ;
      RECT 13.18 48.435 13.34 54.29 ;
      RECT 15.56 48.435 15.72 54.29 ;
      RECT 17.94 48.435 18.1 54.29 ;
      RECT 20.32 48.435 20.48 54.29 ;
      RECT 22.7 48.435 22.86 54.29 ;
      RECT 25.08 48.435 25.24 54.29 ;
      RECT 27.46 48.435 27.62 54.29 ;
      RECT 29.84 48.435 30 54.29 ;
      RECT 32.22 48.435 32.38 54.29 ;
      RECT 34.6 48.435 34.76 54.29 ;
      RECT 4.515 50.145 4.725 50.435 ;
      RECT 6.895 50.145 7.105 50.435 ;
      RECT 9.275 50.145 9.485 50.435 ;
      RECT 11.655 50.145 11.865 50.435 ;
      RECT 14.035 50.145 14.245 50.435 ;
      RECT 16.415 50.145 16.625 50.435 ;
      RECT 18.795 50.145 19.005 50.435 ;
      RECT 21.175 50.145 21.385 50.435 ;
      RECT 23.555 50.145 23.765 50.435 ;
      RECT 25.935 50.145 26.145 50.435 ;
      RECT 28.315 50.145 28.525 50.435 ;
      RECT 30.695 50.145 30.905 50.435 ;
      RECT 33.075 50.145 33.285 50.435 ;
      RECT 35.455 50.145 35.665 50.435 ;
      RECT 4.54 50.435 4.7 54.29 ;
      RECT 6.92 50.435 7.08 54.29 ;
      RECT 9.3 50.435 9.46 54.29 ;
      RECT 11.68 50.435 11.84 54.29 ;
      RECT 14.06 50.435 14.22 54.29 ;
      RECT 16.44 50.435 16.6 54.29 ;
      RECT 18.82 50.435 18.98 54.29 ;
      RECT 21.2 50.435 21.36 54.29 ;
      RECT 23.58 50.435 23.74 54.29 ;
      RECT 25.96 50.435 26.12 54.29 ;
      RECT 28.34 50.435 28.5 54.29 ;
      RECT 30.72 50.435 30.88 54.29 ;
      RECT 33.1 50.435 33.26 54.29 ;
      RECT 35.48 50.435 35.64 54.29 ;
      RECT 3 54.47 4.43 54.73 ;
      RECT 5.38 54.47 6.81 54.73 ;
      RECT 7.76 54.47 9.19 54.73 ;
      RECT 10.14 54.47 11.57 54.73 ;
      RECT 12.52 54.47 13.95 54.73 ;
      RECT 14.9 54.47 16.33 54.73 ;
      RECT 17.28 54.47 18.71 54.73 ;
      RECT 19.66 54.47 21.09 54.73 ;
      RECT 22.04 54.47 23.47 54.73 ;
      RECT 24.42 54.47 25.85 54.73 ;
      RECT 26.8 54.47 28.23 54.73 ;
      RECT 29.18 54.47 30.61 54.73 ;
      RECT 31.56 54.47 32.99 54.73 ;
      RECT 33.94 54.47 35.37 54.73 ;
      RECT 3 55.77 4.57 56.03 ;
      RECT 3 56.03 3.29 64.39 ;
      RECT 3.66 56.21 3.82 58.065 ;
      RECT 4.17 56.21 4.33 60.065 ;
      RECT 4.68 56.21 4.84 58.065 ;
      RECT 3.635 58.065 3.845 58.355 ;
      RECT 4.655 58.065 4.865 58.355 ;
      RECT 3.66 58.355 3.82 64.21 ;
      RECT 4.68 58.355 4.84 64.21 ;
      RECT 4.145 60.065 4.355 60.355 ;
      RECT 4.17 60.355 4.33 64.21 ;
      RECT 3 64.39 4.57 64.65 ;
      RECT 0.5 66.21 38.21 66.71 ;
    LAYER Metal2 ;
      RECT 3 3.83 27.99 4.23 ;
      RECT 3 5.33 27.99 5.73 ;
      RECT 3 6.83 27.99 7.23 ;
      RECT 3 11.75 27.99 12.15 ;
      RECT 3 13.25 27.99 13.65 ;
      RECT 3 14.75 27.99 15.15 ;
      RECT 3 26.75 50.21 27.15 ;
      RECT 3 28.75 50.21 29.15 ;
      RECT 3 30.75 50.21 31.15 ;
      RECT 3 36.67 50.21 37.07 ;
      RECT 3 38.67 50.21 39.07 ;
      RECT 3 40.67 50.21 41.07 ;
      RECT 3 48.09 50.21 48.49 ;
      RECT 3 50.09 50.21 50.49 ;
      RECT 3 52.09 50.21 52.49 ;
      RECT 3 58.01 50.21 58.41 ;
      RECT 3 60.01 50.21 60.41 ;
      RECT 3 62.01 50.21 62.41 ;
  END
END kartank_core

END LIBRARY
