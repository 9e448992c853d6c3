# Written by kartank build from the layout of kartank_core; rebuild it rather than edit it.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO kartank_core
  CLASS BLOCK ;
  FOREIGN kartank_core 0 0 ;
  ORIGIN 0 0 ;
  SIZE 50.21 BY 68.71 ;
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
        RECT 42.21 22.45 44.21 68.21 ;
    END
  END ctap
  PIN en
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 48.21 22.45 50.21 68.21 ;
    END
  END en
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 45.21 22.45 47.21 68.21 ;
    END
  END ibias
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 39.21 22.45 41.21 68.21 ;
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
      RECT 0.5 22.95 1 34.41 ;
      RECT 37.71 22.95 38.21 67.71 ;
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
      RECT 0.5 34.41 37.71 34.91 ;
      RECT 0.5 34.91 1 45.83 ;
      RECT 3 35.93 4.43 36.19 ;
      RECT 5.38 35.93 6.81 36.19 ;
      RECT 7.76 35.93 9.19 36.19 ;
      RECT 10.14 35.93 11.57 36.19 ;
      RECT 12.52 35.93 13.95 36.19 ;
      RECT 14.9 35.93 16.33 36.19 ;
      RECT 17.28 35.93 18.71 36.19 ;
      RECT 19.66 35.93 21.09 36.19 ;
      RECT 22.04 35.93 23.47 36.19 ;
      RECT 24.42 35.93 25.85 36.19 ;
      RECT 26.8 35.93 28.23 36.19 ;
      RECT 29.18 35.93 30.61 36.19 ;
      RECT 31.56 35.93 32.99 36.19 ;
      RECT 33.94 35.93 35.37 36.19 ;
      RECT 3 36.19 3.29 44.55 ;
      RECT 5.38 36.19 5.67 44.55 ;
      RECT 7.76 36.19 8.05 44.55 ;
      RECT 10.14 36.19 10.43 44.55 ;
      RECT 12.52 36.19 12.81 44.55 ;
      RECT 14.9 36.19 15.19 44.55 ;
      RECT 17.28 36.19 17.57 44.55 ;
      RECT 19.66 36.19 19.95 44.55 ;
      RECT 22.04 36.19 22.33 44.55 ;
      RECT 24.42 36.19 24.71 44.55 ;
      RECT 26.8 36.19 27.09 44.55 ;
      RECT 29.18 36.19 29.47 44.55 ;
      RECT 31.56 36.19 31.85 44.55 ;
      RECT 33.94 36.19 34.23 44.55 ;
      RECT 3.66 36.37 3.82 38.225 ;
      RECT 4.54 36.37 4.7 40.225 ;
      RECT 6.04 36.37 6.2 38.225 ;
      RECT 6.92 36.37 7.08 40.225 ;
      RECT 8.42 36.37 8.58 38.225 ;
      RECT 9.3 36.37 9.46 40.225 ;
      RECT 10.8 36.37 10.96 38.225 ;
      RECT 11.68 36.37 11.84 40.225 ;
      RECT 13.18 36.37 13.34 38.225 ;
      RECT 14.06 36.37 14.22 40.225 ;
      RECT 15.56 36.37 15.72 38.225 ;
      RECT 16.44 36.37 16.6 40.225 ;
      RECT 17.94 36.37 18.1 38.225 ;
      RECT 18.82 36.37 18.98 42.225 ;
      RECT 20.32 36.37 20.48 38.225 ;
      RECT 21.2 36.37 21.36 42.225 ;
      RECT 22.7 36.37 22.86 38.225 ;
      RECT 23.58 36.37 23.74 40.225 ;
      RECT 25.08 36.37 25.24 38.225 ;
      RECT 25.96 36.37 26.12 40.225 ;
      RECT 27.46 36.37 27.62 38.225 ;
      RECT 28.34 36.37 28.5 40.225 ;
      RECT 29.84 36.37 30 38.225 ;
      RECT 30.72 36.37 30.88 40.225 ;
      RECT 32.22 36.37 32.38 38.225 ;
      RECT 33.1 36.37 33.26 40.225 ;
      RECT 34.6 36.37 34.76 38.225 ;
      RECT 35.48 36.37 35.64 40.225 ;
      RECT 3.635 38.225 3.845 38.515 ;
      RECT 6.015 38.225 6.225 38.515 ;
      RECT 8.395 38.225 8.605 38.515 ;
      RECT 10.775 38.225 10.985 38.515 ;
      RECT 13.155 38.225 13.365 38.515 ;
      RECT 15.535 38.225 15.745 38.515 ;
      RECT 17.915 38.225 18.125 38.515 ;
      RECT 20.295 38.225 20.505 38.515 ;
      RECT 22.675 38.225 22.885 38.515 ;
      RECT 25.055 38.225 25.265 38.515 ;
      RECT 27.435 38.225 27.645 38.515 ;
      RECT 29.815 38.225 30.025 38.515 ;
      RECT 32.195 38.225 32.405 38.515 ;
      RECT 34.575 38.225 34.785 38.515 ;
      RECT 3.66 38.515 3.82 44.37 ;
      RECT 6.04 38.515 6.2 44.37 ;
      RECT 8.42 38.515 8.58 44.37 ;
      RECT 10.8 38.515 10.96 44.37 ;
      RECT 13.18 38.515 13.34 44.37 ;
      RECT 15.56 38.515 15.72 44.37 ;
      RECT 17.94 38.515 18.1 44.37 ;
      RECT 20.32 38.515 20.48 44.37 ;
      RECT 22.7 38.515 22.86 44.37 ;
      RECT 25.08 38.515 25.24 44.37 ;
      RECT 27.46 38.515 27.62 44.37 ;
      RECT 29.84 38.515 30 44.37 ;
      RECT 32.22 38.515 32.38 44.37 ;
      RECT 34.6 38.515 34.76 44.37 ;
      RECT 4.515 40.225 4.725 40.515 ;
      RECT 6.895 40.225 7.105 40.515 ;
      RECT 9.275 40.225 9.485 40.515 ;
      RECT 11.655 40.225 11.865 40.515 ;
      RECT 14.035 40.225 14.245 40.515 ;
      RECT 16.415 40.225 16.625 40.515 ;
      RECT 23.555 40.225 23.765 40.515 ;
      RECT 25.935 40.225 26.145 40.515 ;
      RECT 28.315 40.225 28.525 40.515 ;
      RECT 30.695 40.225 30.905 40.515 ;
      RECT 33.075 40.225 33.285 40.515 ;
      RECT 35.455 40.225 35.665 40.515 ;
      RECT 4.54 40.515 4.7 44.37 ;
      RECT 6.92 40.515 7.08 44.37 ;
      RECT 9.3 40.515 9.46 44.37 ;
      RECT 11.68 40.515 11.84 44.37 ;
      RECT 14.06 40.515 14.22 44.37 ;
      RECT 16.44 40.515 16.6 44.37 ;
      RECT 23.58 40.515 23.74 44.37 ;
      RECT 25.96 40.515 26.12 44.37 ;
      RECT 28.34 40.515 28.5 44.37 ;
      RECT 30.72 40.515 30.88 44.37 ;
      RECT 33.1 40.515 33.26 44.37 ;
      RECT 35.48 40.515 35.64 44.37 ;
      RECT 18.795 42.225 19.005 42.515 ;
      RECT 21.175 42.225 21.385 42.515 ;
      RECT 18.82 42.515 18.98 44.37 ;
      RECT 21.2 42.515 21.36 44.37 ;
      RECT 3 44.55 4.43 44.81 ;
      RECT 5.38 44.55 6.81 44.81 ;
      RECT 7.76 44.55 9.19 44.81 ;
      RECT 10.14 44.55 11.57 44.81 ;
      RECT 12.52 44.55 13.95 44.81 ;
      RECT 14.9 44.55 16.33 44.81 ;
      RECT 17.28 44.55 18.71 44.81 ;
      RECT 19.66 44.55 21.09 44.81 ;
      RECT 22.04 44.55 23.47 44.81 ;
      RECT 24.42 44.55 25.85 44.81 ;
      RECT 26.8 44.55 28.23 44.81 ;
      RECT 29.18 44.55 30.61 44.81 ;
      RECT 31.56 44.55 32.99 44.81 ;
      RECT 33.94 44.55 35.37 44.81 ;
      RECT 0.5 45.83 37.71 46.33 ;
      RECT 0.5 46.33 1 67.71 ;
      RECT 3 47.35 4.43 47.61 ;
      RECT 5.38 47.35 6.81 47.61 ;
      RECT 7.76 47.35 9.19 47.61 ;
      RECT 10.14 47.35 11.57 47.61 ;
      RECT 12.52 47.35 13.95 47.61 ;
      RECT 14.9 47.35 16.33 47.61 ;
      RECT 17.28 47.35 18.71 47.61 ;
      RECT 19.66 47.35 21.09 47.61 ;
      RECT 22.04 47.35 23.47 47.61 ;
      RECT 24.42 47.35 25.85 47.61 ;
      RECT 26.8 47.35 28.23 47.61 ;
      RECT 29.18 47.35 30.61 47.61 ;
      RECT 31.56 47.35 32.99 47.61 ;
      RECT 33.94 47.35 35.37 47.61 ;
      RECT 3 47.61 3.29 55.97 ;
      RECT 5.38 47.61 5.67 55.97 ;
      RECT 7.76 47.61 8.05 55.97 ;
      RECT 10.14 47.61 10.43 55.97 ;
      RECT 12.52 47.61 12.81 55.97 ;
      RECT 14.9 47.61 15.19 55.97 ;
      RECT 17.28 47.61 17.57 55.97 ;
      RECT 19.66 47.61 19.95 55.97 ;
      RECT 22.04 47.61 22.33 55.97 ;
      RECT 24.42 47.61 24.71 55.97 ;
      RECT 26.8 47.61 27.09 55.97 ;
      RECT 29.18 47.61 29.47 55.97 ;
      RECT 31.56 47.61 31.85 55.97 ;
      RECT 33.94 47.61 34.23 55.97 ;
      RECT 3.66 47.79 3.82 49.645 ;
      RECT 4.54 47.79 4.7 51.645 ;
      RECT 6.04 47.79 6.2 49.645 ;
      RECT 6.92 47.79 7.08 51.645 ;
      RECT 8.42 47.79 8.58 49.645 ;
      RECT 9.3 47.79 9.46 51.645 ;
      RECT 10.8 47.79 10.96 49.645 ;
      RECT 11.68 47.79 11.84 51.645 ;
      RECT 13.18 47.79 13.34 49.645 ;
      RECT 14.06 47.79 14.22 51.645 ;
      RECT 15.56 47.79 15.72 49.645 ;
      RECT 16.44 47.79 16.6 51.645 ;
      RECT 17.94 47.79 18.1 49.645 ;
      RECT 18.82 47.79 18.98 51.645 ;
      RECT 20.32 47.79 20.48 49.645 ;
      RECT 21.2 47.79 21.36 51.645 ;
      RECT 22.7 47.79 22.86 49.645 ;
      RECT 23.58 47.79 23.74 51.645 ;
      RECT 25.08 47.79 25.24 49.645 ;
      RECT 25.96 47.79 26.12 51.645 ;
      RECT 27.46 47.79 27.62 49.645 ;
      RECT 28.34 47.79 28.5 51.645 ;
      RECT 29.84 47.79 30 49.645 ;
      RECT 30.72 47.79 30.88 51.645 ;
      RECT 32.22 47.79 32.38 49.645 ;
      RECT 33.1 47.79 33.26 51.645 ;
      RECT 34.6 47.79 34.76 49.645 ;
      RECT 35.48 47.79 35.64 51.645 ;
      RECT 3.635 49.645 3.845 49.935 ;
      RECT 6.015 49.645 6.225 49.935 ;
      RECT 8.395 49.645 8.605 49.935 ;
      RECT 10.775 49.645 10.985 49.935 ;
      RECT 13.155 49.645 13.365 49.935 ;
      RECT 15.535 49.645 15.745 49.935 ;
      RECT 17.915 49.645 18.125 49.935 ;
      RECT 20.295 49.645 20.505 49.935 ;
      RECT 22.675 49.645 22.885 49.935 ;
      RECT 25.055 49.645 25.265 49.935 ;
      RECT 27.435 49.645 27.645 49.935 ;
      RECT 29.815 49.645 30.025 49.935 ;
      RECT 32.195 49.645 32.405 49.935 ;
      RECT 34.575 49.645 34.785 49.935 ;
      RECT 3.66 49.935 3.82 55.79 ;
      RECT 6.04 49.935 6.2 55.79 ;
      RECT 8.42 49.935 8.58 55.79 ;
      RECT 10.8 49.935 10.96 55.79 ;
      RECT 13.18 49.935 13.34 55.79 ;
      RECT 15.56 49.935 15.72 55.79 ;
      RECT 17.94 49.935 18.1 55.79 ;
      RECT 20.32 49.935 20.48 55.79 ;
      RECT 22.7 49.935 22.86 55.79 ;
      RECT 25.08 49.935 25.24 55.79 ;
      RECT 27.46 49.935 27.62 55.79 ;
      RECT 29.84 49.935 30 55.79 ;
      RECT 32.22 49.935 32.38 55.79 ;
      RECT 34.6 49.935 34.76 55.79 ;
      RECT 4.515 51.645 4.725 51.935 ;
      RECT 6.895 51.645 7.105 51.935 ;
      RECT 9.275 51.645 9.485 51.935 ;
      RECT 11.655 51.645 11.865 51.935 ;
      RECT 14.035 51.645 14.245 51.935 ;
      RECT 16.415 51.645 16.625 51.935 ;
      RECT 18.795 51.645 19.005 51.935 ;
      RECT 21.175 51.645 21.385 51.935 ;
      RECT 23.555 51.645 23.765 51.935 ;
      RECT 25.935 51.645 26.145 51.935 ;
      RECT 28.315 51.645 28.525 51.935 ;
      RECT 30.695 51.645 30.905 51.935 ;
      RECT 33.075 51.645 33.285 51.935 ;
      RECT 35.455 51.645 35.665 51.935 ;
      RECT 4.54 51.935 4.7 55.79 ;
      RECT 6.92 51.935 7.08 55.79 ;
      RECT 9.3 51.935 9.46 55.79 ;
      RECT 11.68 51.935 11.84 55.79 ;
      RECT 14.06 51.935 14.22 55.79 ;
      RECT 16.44 51.935 16.6 55.79 ;
      RECT 18.82 51.935 18.98 55.79 ;
      RECT 21.2 51.935 21.36 55.79 ;
      RECT 23.58 51.935 23.74 55.79 ;
      RECT 25.96 51.935 26.12 55.79 ;
      RECT 28.34 51.935 28.5 55.79 ;
      RECT 30.72 51.935 30.88 55.79 ;
      RECT 33.1 51.935 33.26 55.79 ;
      RECT 35.48 51.935 35.64 55.79 ;
      RECT 3 55.97 4.43 56.23 ;
      RECT 5.38 55.97 6.81 56.23 ;
      RECT 7.76 55.97 9.19 56.23 ;
      RECT 10.14 55.97 11.57 56.23 ;
      RECT 12.52 55.97 13.95 56.23 ;
      RECT 14.9 55.97 16.33 56.23 ;
      RECT 17.28 55.97 18.71 56.23 ;
      RECT 19.66 55.97 21.09 56.23 ;
      RECT 22.04 55.97 23.47 56.23 ;
      RECT 24.42 55.97 25.85 56.23 ;
      RECT 26.8 55.97 28.23 56.23 ;
      RECT 29.18 55.97 30.61 56.23 ;
      RECT 31.56 55.97 32.99 56.23 ;
      RECT 33.94 55.97 35.37 56.23 ;
      RECT 3 57.27 4.57 57.53 ;
      RECT 3 57.53 3.29 65.89 ;
      RECT 3.66 57.71 3.82 59.565 ;
      RECT 4.17 57.71 4.33 61.565 ;
      RECT 4.68 57.71 4.84 59.565 ;
      RECT 3.635 59.565 3.845 59.855 ;
      RECT 4.655 59.565 4.865 59.855 ;
      RECT 3.66 59.855 3.82 65.71 ;
      RECT 4.68 59.855 4.84 65.71 ;
      RECT 4.145 61.565 4.355 61.855 ;
      RECT 4.17 61.855 4.33 65.71 ;
      RECT 3 65.89 4.57 66.15 ;
      RECT 0.5 67.71 38.21 68.21 ;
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
      RECT 3 38.17 50.21 38.57 ;
      RECT 3 40.17 50.21 40.57 ;
      RECT 3 42.17 50.21 42.57 ;
      RECT 3 49.59 50.21 49.99 ;
      RECT 3 51.59 50.21 51.99 ;
      RECT 3 53.59 50.21 53.99 ;
      RECT 3 59.51 50.21 59.91 ;
      RECT 3 61.51 50.21 61.91 ;
      RECT 3 63.51 50.21 63.91 ;
  END
END kartank_core

END LIBRARY
