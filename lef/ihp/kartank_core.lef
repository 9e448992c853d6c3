# Written by kartank build from the layout of kartank_core; rebuild it rather than edit it.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO kartank_core
  CLASS BLOCK ;
  FOREIGN kartank_core 0 0 ;
  ORIGIN 0 0 ;
  SIZE 68.01 BY 41.12 ;
  PIN outp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 17.95 0.03 19.95 12.83 ;
    END
  END outp
  PIN outn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 23.95 0.03 25.95 12.83 ;
    END
  END outn
  PIN ctap
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 60.01 16.33 62.01 40.62 ;
    END
  END ctap
  PIN en
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 66.01 16.33 68.01 40.62 ;
    END
  END en
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 63.01 16.33 65.01 40.62 ;
    END
  END ibias
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 57.01 16.33 59.01 40.62 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 20.95 0.03 22.95 12.83 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.5 0.03 16.95 0.53 ;
      RECT 0.5 0.53 1 12.33 ;
      RECT 16.45 0.53 16.95 12.83 ;
      RECT 3 2.09 4.145 2.35 ;
      RECT 5.01 2.09 6.155 2.35 ;
      RECT 7.02 2.09 8.165 2.35 ;
      RECT 9.03 2.09 10.175 2.35 ;
      RECT 11.04 2.09 12.185 2.35 ;
      RECT 13.05 2.09 14.195 2.35 ;
      RECT 3 2.35 3.29 5.65 ;
      RECT 5.01 2.35 5.3 5.65 ;
      RECT 7.02 2.35 7.31 5.65 ;
      RECT 9.03 2.35 9.32 5.65 ;
      RECT 11.04 2.35 11.33 5.65 ;
      RECT 13.05 2.35 13.34 5.65 ;
      RECT 3.66 2.53 3.82 3.855 ;
      RECT 4.17 2.53 4.33 3.855 ;
      RECT 5.67 2.53 5.83 3.855 ;
      RECT 6.18 2.53 6.34 3.12 ;
      RECT 7.68 2.53 7.84 3.855 ;
      RECT 8.19 2.53 8.35 4.59 ;
      RECT 9.69 2.53 9.85 3.855 ;
      RECT 10.2 2.53 10.36 4.59 ;
      RECT 11.7 2.53 11.86 3.855 ;
      RECT 12.21 2.53 12.37 3.12 ;
      RECT 13.71 2.53 13.87 3.855 ;
      RECT 14.22 2.53 14.38 3.855 ;
      RECT 6.155 3.12 6.365 3.41 ;
      RECT 12.185 3.12 12.395 3.41 ;
      RECT 6.18 3.41 6.34 5.47 ;
      RECT 12.21 3.41 12.37 5.47 ;
      RECT 3.635 3.855 3.845 4.145 ;
      RECT 4.145 3.855 4.355 4.145 ;
      RECT 5.645 3.855 5.855 4.145 ;
      RECT 7.655 3.855 7.865 4.145 ;
      RECT 9.665 3.855 9.875 4.145 ;
      RECT 11.675 3.855 11.885 4.145 ;
      RECT 13.685 3.855 13.895 4.145 ;
      RECT 14.195 3.855 14.405 4.145 ;
      RECT 3.66 4.145 3.82 5.47 ;
      RECT 4.17 4.145 4.33 5.47 ;
      RECT 5.67 4.145 5.83 5.47 ;
      RECT 7.68 4.145 7.84 5.47 ;
      RECT 9.69 4.145 9.85 5.47 ;
      RECT 11.7 4.145 11.86 5.47 ;
      RECT 13.71 4.145 13.87 5.47 ;
      RECT 14.22 4.145 14.38 5.47 ;
      RECT 8.165 4.59 8.375 4.88 ;
      RECT 10.175 4.59 10.385 4.88 ;
      RECT 8.19 4.88 8.35 5.47 ;
      RECT 10.2 4.88 10.36 5.47 ;
      RECT 3 5.65 4.145 5.91 ;
      RECT 5.01 5.65 6.155 5.91 ;
      RECT 7.02 5.65 8.165 5.91 ;
      RECT 9.03 5.65 10.175 5.91 ;
      RECT 11.04 5.65 12.185 5.91 ;
      RECT 13.05 5.65 14.195 5.91 ;
      RECT 3 6.95 4.145 7.21 ;
      RECT 5.01 6.95 6.155 7.21 ;
      RECT 7.02 6.95 8.165 7.21 ;
      RECT 9.03 6.95 10.175 7.21 ;
      RECT 11.04 6.95 12.185 7.21 ;
      RECT 13.05 6.95 14.195 7.21 ;
      RECT 3 7.21 3.29 10.51 ;
      RECT 5.01 7.21 5.3 10.51 ;
      RECT 7.02 7.21 7.31 10.51 ;
      RECT 9.03 7.21 9.32 10.51 ;
      RECT 11.04 7.21 11.33 10.51 ;
      RECT 13.05 7.21 13.34 10.51 ;
      RECT 3.66 7.39 3.82 8.715 ;
      RECT 4.17 7.39 4.33 8.715 ;
      RECT 5.67 7.39 5.83 8.715 ;
      RECT 6.18 7.39 6.34 9.45 ;
      RECT 7.68 7.39 7.84 8.715 ;
      RECT 8.19 7.39 8.35 7.98 ;
      RECT 9.69 7.39 9.85 8.715 ;
      RECT 10.2 7.39 10.36 7.98 ;
      RECT 11.7 7.39 11.86 8.715 ;
      RECT 12.21 7.39 12.37 9.45 ;
      RECT 13.71 7.39 13.87 8.715 ;
      RECT 14.22 7.39 14.38 8.715 ;
      RECT 8.165 7.98 8.375 8.27 ;
      RECT 10.175 7.98 10.385 8.27 ;
      RECT 8.19 8.27 8.35 10.33 ;
      RECT 10.2 8.27 10.36 10.33 ;
      RECT 3.635 8.715 3.845 9.005 ;
      RECT 4.145 8.715 4.355 9.005 ;
      RECT 5.645 8.715 5.855 9.005 ;
      RECT 7.655 8.715 7.865 9.005 ;
      RECT 9.665 8.715 9.875 9.005 ;
      RECT 11.675 8.715 11.885 9.005 ;
      RECT 13.685 8.715 13.895 9.005 ;
      RECT 14.195 8.715 14.405 9.005 ;
      RECT 3.66 9.005 3.82 10.33 ;
      RECT 4.17 9.005 4.33 10.33 ;
      RECT 5.67 9.005 5.83 10.33 ;
      RECT 7.68 9.005 7.84 10.33 ;
      RECT 9.69 9.005 9.85 10.33 ;
      RECT 11.7 9.005 11.86 10.33 ;
      RECT 13.71 9.005 13.87 10.33 ;
      RECT 14.22 9.005 14.38 10.33 ;
      RECT 6.155 9.45 6.365 9.74 ;
      RECT 12.185 9.45 12.395 9.74 ;
      RECT 6.18 9.74 6.34 10.33 ;
      RECT 12.21 9.74 12.37 10.33 ;
      RECT 3 10.51 4.145 10.77 ;
      RECT 5.01 10.51 6.155 10.77 ;
      RECT 7.02 10.51 8.165 10.77 ;
      RECT 9.03 10.51 10.175 10.77 ;
      RECT 11.04 10.51 12.185 10.77 ;
      RECT 13.05 10.51 14.195 10.77 ;
      RECT 0.5 12.33 16.45 12.83 ;
      RECT 0.5 16.33 56.01 16.83 ;
      RECT 0.5 16.83 1 40.12 ;
      RECT 55.51 16.83 56.01 40.62 ;
      RECT 3 18.39 6.31 18.65 ;
      RECT 7.26 18.39 10.57 18.65 ;
      RECT 11.52 18.39 14.83 18.65 ;
      RECT 15.78 18.39 19.09 18.65 ;
      RECT 20.04 18.39 23.35 18.65 ;
      RECT 24.3 18.39 27.61 18.65 ;
      RECT 28.56 18.39 31.87 18.65 ;
      RECT 32.82 18.39 36.13 18.65 ;
      RECT 37.08 18.39 40.39 18.65 ;
      RECT 41.34 18.39 44.65 18.65 ;
      RECT 45.6 18.39 48.91 18.65 ;
      RECT 49.86 18.39 53.17 18.65 ;
      RECT 3 18.65 3.29 28.38 ;
      RECT 7.26 18.65 7.55 28.38 ;
      RECT 11.52 18.65 11.81 28.38 ;
      RECT 15.78 18.65 16.07 28.38 ;
      RECT 20.04 18.65 20.33 28.38 ;
      RECT 24.3 18.65 24.59 28.38 ;
      RECT 28.56 18.65 28.85 28.38 ;
      RECT 32.82 18.65 33.11 28.38 ;
      RECT 37.08 18.65 37.37 28.38 ;
      RECT 41.34 18.65 41.63 28.38 ;
      RECT 45.6 18.65 45.89 28.38 ;
      RECT 49.86 18.65 50.15 28.38 ;
      RECT 3.66 18.83 3.82 21.03 ;
      RECT 5.04 18.83 5.2 23.37 ;
      RECT 6.42 18.83 6.58 21.03 ;
      RECT 7.92 18.83 8.08 21.03 ;
      RECT 9.3 18.83 9.46 23.37 ;
      RECT 10.68 18.83 10.84 21.03 ;
      RECT 12.18 18.83 12.34 21.03 ;
      RECT 13.56 18.83 13.72 23.37 ;
      RECT 14.94 18.83 15.1 21.03 ;
      RECT 16.44 18.83 16.6 21.03 ;
      RECT 17.82 18.83 17.98 23.37 ;
      RECT 19.2 18.83 19.36 21.03 ;
      RECT 20.7 18.83 20.86 21.03 ;
      RECT 22.08 18.83 22.24 23.37 ;
      RECT 23.46 18.83 23.62 21.03 ;
      RECT 24.96 18.83 25.12 21.03 ;
      RECT 26.34 18.83 26.5 25.715 ;
      RECT 27.72 18.83 27.88 21.03 ;
      RECT 29.22 18.83 29.38 21.03 ;
      RECT 30.6 18.83 30.76 25.715 ;
      RECT 31.98 18.83 32.14 21.03 ;
      RECT 33.48 18.83 33.64 21.03 ;
      RECT 34.86 18.83 35.02 23.37 ;
      RECT 36.24 18.83 36.4 21.03 ;
      RECT 37.74 18.83 37.9 21.03 ;
      RECT 39.12 18.83 39.28 23.37 ;
      RECT 40.5 18.83 40.66 21.03 ;
      RECT 42 18.83 42.16 21.03 ;
      RECT 43.38 18.83 43.54 23.37 ;
      RECT 44.76 18.83 44.92 21.03 ;
      RECT 46.26 18.83 46.42 21.03 ;
      RECT 47.64 18.83 47.8 23.37 ;
      RECT 49.02 18.83 49.18 21.03 ;
      RECT 50.52 18.83 50.68 21.03 ;
      RECT 51.9 18.83 52.06 23.37 ;
      RECT 53.28 18.83 53.44 21.03 ;
      RECT 3.635 21.03 3.845 21.32 ;
      RECT 6.395 21.03 6.605 21.32 ;
      RECT 7.895 21.03 8.105 21.32 ;
      RECT 10.655 21.03 10.865 21.32 ;
      RECT 12.155 21.03 12.365 21.32 ;
      RECT 14.915 21.03 15.125 21.32 ;
      RECT 16.415 21.03 16.625 21.32 ;
      RECT 19.175 21.03 19.385 21.32 ;
      RECT 20.675 21.03 20.885 21.32 ;
      RECT 23.435 21.03 23.645 21.32 ;
      RECT 24.935 21.03 25.145 21.32 ;
      RECT 27.695 21.03 27.905 21.32 ;
      RECT 29.195 21.03 29.405 21.32 ;
      RECT 31.955 21.03 32.165 21.32 ;
      RECT 33.455 21.03 33.665 21.32 ;
      RECT 36.215 21.03 36.425 21.32 ;
      RECT 37.715 21.03 37.925 21.32 ;
      RECT 40.475 21.03 40.685 21.32 ;
      RECT 41.975 21.03 42.185 21.32 ;
      RECT 44.735 21.03 44.945 21.32 ;
      RECT 46.235 21.03 46.445 21.32 ;
      RECT 48.995 21.03 49.205 21.32 ;
      RECT 50.495 21.03 50.705 21.32 ;
      RECT 53.255 21.03 53.465 21.32 ;
      RECT 3.66 21.32 3.82 28.2 ;
      RECT 6.42 21.32 6.58 28.2 ;
      RECT 7.92 21.32 8.08 28.2 ;
      RECT 10.68 21.32 10.84 28.2 ;
      RECT 12.18 21.32 12.34 28.2 ;
      RECT 14.94 21.32 15.1 28.2 ;
      RECT 16.44 21.32 16.6 28.2 ;
      RECT 19.2 21.32 19.36 28.2 ;
      RECT 20.7 21.32 20.86 28.2 ;
      RECT 23.46 21.32 23.62 28.2 ;
      RECT 24.96 21.32 25.12 28.2 ;
      RECT 27.72 21.32 27.88 28.2 ;
      RECT 29.22 21.32 29.38 28.2 ;
      RECT 31.98 21.32 32.14 28.2 ;
      RECT 33.48 21.32 33.64 28.2 ;
      RECT 36.24 21.32 36.4 28.2 ;
      RECT 37.74 21.32 37.9 28.2 ;
      RECT 40.5 21.32 40.66 28.2 ;
      RECT 42 21.32 42.16 28.2 ;
      RECT 44.76 21.32 44.92 28.2 ;
      RECT 46.26 21.32 46.42 28.2 ;
      RECT 49.02 21.32 49.18 28.2 ;
      RECT 50.52 21.32 50.68 28.2 ;
      RECT 53.28 21.32 53.44 28.2 ;
      RECT 5.015 23.37 5.225 23.66 ;
      RECT 9.275 23.37 9.485 23.66 ;
      RECT 13.535 23.37 13.745 23.66 ;
      RECT 17.795 23.37 18.005 23.66 ;
      RECT 22.055 23.37 22.265 23.66 ;
      RECT 34.835 23.37 35.045 23.66 ;
      RECT 39.095 23.37 39.305 23.66 ;
      RECT 43.355 23.37 43.565 23.66 ;
      RECT 47.615 23.37 47.825 23.66 ;
      RECT 51.875 23.37 52.085 23.66 ;
      RECT 5.04 23.66 5.2 28.2 ;
      RECT 9.3 23.66 9.46 28.2 ;
      RECT 13.56 23.66 13.72 28.2 ;
      RECT 17.82 23.66 17.98 28.2 ;
      RECT 22.08 23.66 22.24 28.2 ;
      RECT 34.86 23.66 35.02 28.2 ;
      RECT 39.12 23.66 39.28 28.2 ;
      RECT 43.38 23.66 43.54 28.2 ;
      RECT 47.64 23.66 47.8 28.2 ;
      RECT 51.9 23.66 52.06 28.2 ;
      RECT 26.315 25.715 26.525 26.005 ;
      RECT 30.575 25.715 30.785 26.005 ;
      RECT 26.34 26.005 26.5 28.2 ;
      RECT 30.6 26.005 30.76 28.2 ;
      RECT 3 28.38 6.31 28.64 ;
      RECT 7.26 28.38 10.57 28.64 ;
      RECT 11.52 28.38 14.83 28.64 ;
      RECT 15.78 28.38 19.09 28.64 ;
      RECT 20.04 28.38 23.35 28.64 ;
      RECT 24.3 28.38 27.61 28.64 ;
      RECT 28.56 28.38 31.87 28.64 ;
      RECT 32.82 28.38 36.13 28.64 ;
      RECT 37.08 28.38 40.39 28.64 ;
      RECT 41.34 28.38 44.65 28.64 ;
      RECT 45.6 28.38 48.91 28.64 ;
      RECT 49.86 28.38 53.17 28.64 ;
      RECT 3 29.68 4.57 29.94 ;
      RECT 3 29.94 3.29 38.3 ;
      RECT 3.66 30.12 3.82 31.975 ;
      RECT 4.17 30.12 4.33 33.975 ;
      RECT 4.68 30.12 4.84 31.975 ;
      RECT 3.635 31.975 3.845 32.265 ;
      RECT 4.655 31.975 4.865 32.265 ;
      RECT 3.66 32.265 3.82 38.12 ;
      RECT 4.68 32.265 4.84 38.12 ;
      RECT 4.145 33.975 4.355 34.265 ;
      RECT 4.17 34.265 4.33 38.12 ;
      RECT 3 38.3 4.57 38.56 ;
      RECT 0.5 40.12 55.51 40.62 ;
    LAYER Metal2 ;
      RECT 3 3.065 25.95 3.465 ;
      RECT 3 3.8 25.95 4.2 ;
      RECT 3 4.535 25.95 4.935 ;
      RECT 3 7.925 25.95 8.325 ;
      RECT 3 8.66 25.95 9.06 ;
      RECT 3 9.395 25.95 9.795 ;
      RECT 3 20.975 68.01 21.375 ;
      RECT 3 23.315 68.01 23.715 ;
      RECT 3 25.66 68.01 26.06 ;
      RECT 3 31.92 68.01 32.32 ;
      RECT 3 33.92 68.01 34.32 ;
      RECT 3 35.92 68.01 36.32 ;
  END
END kartank_core

END LIBRARY
