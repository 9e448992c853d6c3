# Written by kartank build from the layout of kartank_core; rebuild it rather than edit it.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO kartank_core
  CLASS BLOCK ;
  FOREIGN kartank_core 0 0 ;
  ORIGIN 0 0 ;
  SIZE 68.01 BY 41.08 ;
  PIN outp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 17.95 0.03 19.95 12.79 ;
    END
  END outp
  PIN outn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 23.95 0.03 25.95 12.79 ;
    END
  END outn
  PIN ctap
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 60.01 16.29 62.01 40.58 ;
    END
  END ctap
  PIN en
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 66.01 16.29 68.01 40.58 ;
    END
  END en
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 63.01 16.29 65.01 40.58 ;
    END
  END ibias
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 57.01 16.29 59.01 40.58 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 20.95 0.03 22.95 12.79 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0.5 0.03 16.95 0.53 ;
      RECT 0.5 0.53 1 12.29 ;
      RECT 16.45 0.53 16.95 12.79 ;
      RECT 3 2.09 4.145 2.35 ;
      RECT 5.01 2.09 6.155 2.35 ;
      RECT 7.02 2.09 8.165 2.35 ;
      RECT 9.03 2.09 10.175 2.35 ;
      RECT 11.04 2.09 12.185 2.35 ;
      RECT 13.05 2.09 14.195 2.35 ;
      RECT 3 2.35 3.29 5.63 ;
      RECT 5.01 2.35 5.3 5.63 ;
      RECT 7.02 2.35 7.31 5.63 ;
      RECT 9.03 2.35 9.32 5.63 ;
      RECT 11.04 2.35 11.33 5.63 ;
      RECT 13.05 2.35 13.34 5.63 ;
      RECT 3.66 2.53 3.82 3.845 ;
      RECT 4.17 2.53 4.33 3.845 ;
      RECT 5.67 2.53 5.83 3.845 ;
      RECT 6.18 2.53 6.34 3.115 ;
      RECT 7.68 2.53 7.84 3.845 ;
      RECT 8.19 2.53 8.35 4.575 ;
      RECT 9.69 2.53 9.85 3.845 ;
      RECT 10.2 2.53 10.36 4.575 ;
      RECT 11.7 2.53 11.86 3.845 ;
      RECT 12.21 2.53 12.37 3.115 ;
      RECT 13.71 2.53 13.87 3.845 ;
      RECT 14.22 2.53 14.38 3.845 ;
      RECT 6.155 3.115 6.365 3.405 ;
      RECT 12.185 3.115 12.395 3.405 ;
      RECT 6.18 3.405 6.34 5.45 ;
      RECT 12.21 3.405 12.37 5.45 ;
      RECT 3.635 3.845 3.845 4.135 ;
      RECT 4.145 3.845 4.355 4.135 ;
      RECT 5.645 3.845 5.855 4.135 ;
      RECT 7.655 3.845 7.865 4.135 ;
      RECT 9.665 3.845 9.875 4.135 ;
      RECT 11.675 3.845 11.885 4.135 ;
      RECT 13.685 3.845 13.895 4.135 ;
      RECT 14.195 3.845 14.405 4.135 ;
      RECT 3.66 4.135 3.82 5.45 ;
      RECT 4.17 4.135 4.33 5.45 ;
      RECT 5.67 4.135 5.83 5.45 ;
      RECT 7.68 4.135 7.84 5.45 ;
      RECT 9.69 4.135 9.85 5.45 ;
      RECT 11.7 4.135 11.86 5.45 ;
      RECT 13.71 4.135 13.87 5.45 ;
      RECT 14.22 4.135 14.38 5.45 ;
      RECT 8.165 4.575 8.375 4.865 ;
      RECT 10.175 4.575 10.385 4.865 ;
      RECT 8.19 4.865 8.35 5.45 ;
      RECT 10.2 4.865 10.36 5.45 ;
      RECT 3 5.63 4.145 5.89 ;
      RECT 5.01 5.63 6.155 5.89 ;
      RECT 7.02 5.63 8.165 5.89 ;
      RECT 9.03 5.63 10.175 5.89 ;
      RECT 11.04 5.63 12.185 5.89 ;
      RECT 13.05 5.63 14.195 5.89 ;
      RECT 3 6.93 4.145 7.19 ;
      RECT 5.01 6.93 6.155 7.19 ;
      RECT 7.02 6.93 8.165 7.19 ;
      RECT 9.03 6.93 10.175 7.19 ;
      RECT 11.04 6.93 12.185 7.19 ;
      RECT 13.05 6.93 14.195 7.19 ;
      RECT 3 7.19 3.29 10.47 ;
      RECT 5.01 7.19 5.3 10.47 ;
      RECT 7.02 7.19 7.31 10.47 ;
      RECT 9.03 7.19 9.32 10.47 ;
      RECT 11.04 7.19 11.33 10.47 ;
      RECT 13.05 7.19 13.34 10.47 ;
      RECT 3.66 7.37 3.82 8.685 ;
      RECT 4.17 7.37 4.33 8.685 ;
      RECT 5.67 7.37 5.83 8.685 ;
      RECT 6.18 7.37 6.34 9.415 ;
      RECT 7.68 7.37 7.84 8.685 ;
      RECT 8.19 7.37 8.35 7.955 ;
      RECT 9.69 7.37 9.85 8.685 ;
      RECT 10.2 7.37 10.36 7.955 ;
      RECT 11.7 7.37 11.86 8.685 ;
      RECT 12.21 7.37 12.37 9.415 ;
      RECT 13.71 7.37 13.87 8.685 ;
      RECT 14.22 7.37 14.38 8.685 ;
      RECT 8.165 7.955 8.375 8.245 ;
      RECT 10.175 7.955 10.385 8.245 ;
      RECT 8.19 8.245 8.35 10.29 ;
      RECT 10.2 8.245 10.36 10.29 ;
      RECT 3.635 8.685 3.845 8.975 ;
      RECT 4.145 8.685 4.355 8.975 ;
      RECT 5.645 8.685 5.855 8.975 ;
      RECT 7.655 8.685 7.865 8.975 ;
      RECT 9.665 8.685 9.875 8.975 ;
      RECT 11.675 8.685 11.885 8.975 ;
      RECT 13.685 8.685 13.895 8.975 ;
      RECT 14.195 8.685 14.405 8.975 ;
      RECT 3.66 8.975 3.82 10.29 ;
      RECT 4.17 8.975 4.33 10.29 ;
      RECT 5.67 8.975 5.83 10.29 ;
      RECT 7.68 8.975 7.84 10.29 ;
      RECT 9.69 8.975 9.85 10.29 ;
      RECT 11.7 8.975 11.86 10.29 ;
      RECT 13.71 8.975 13.87 10.29 ;
      RECT 14.22 8.975 14.38 10.29 ;
      RECT 6.155 9.415 6.365 9.705 ;
      RECT 12.185 9.415 12.395 9.705 ;
      RECT 6.18 9.705 6.34 10.29 ;
      RECT 12.21 9.705 12.37 10.29 ;
      RECT 3 10.47 4.145 10.73 ;
      RECT 5.01 10.47 6.155 10.73 ;
      RECT 7.02 10.47 8.165 10.73 ;
      RECT 9.03 10.47 10.175 10.73 ;
      RECT 11.04 10.47 12.185 10.73 ;
      RECT 13.05 10.47 14.195 10.73 ;
      RECT 0.5 12.29 16.45 12.79 ;
      RECT 0.5 16.29 56.01 16.79 ;
      RECT 0.5 16.79 1 40.08 ;
      RECT 55.51 16.79 56.01 40.58 ;
      RECT 3 18.35 6.31 18.61 ;
      RECT 7.26 18.35 10.57 18.61 ;
      RECT 11.52 18.35 14.83 18.61 ;
      RECT 15.78 18.35 19.09 18.61 ;
      RECT 20.04 18.35 23.35 18.61 ;
      RECT 24.3 18.35 27.61 18.61 ;
      RECT 28.56 18.35 31.87 18.61 ;
      RECT 32.82 18.35 36.13 18.61 ;
      RECT 37.08 18.35 40.39 18.61 ;
      RECT 41.34 18.35 44.65 18.61 ;
      RECT 45.6 18.35 48.91 18.61 ;
      RECT 49.86 18.35 53.17 18.61 ;
      RECT 3 18.61 3.29 28.34 ;
      RECT 7.26 18.61 7.55 28.34 ;
      RECT 11.52 18.61 11.81 28.34 ;
      RECT 15.78 18.61 16.07 28.34 ;
      RECT 20.04 18.61 20.33 28.34 ;
      RECT 24.3 18.61 24.59 28.34 ;
      RECT 28.56 18.61 28.85 28.34 ;
      RECT 32.82 18.61 33.11 28.34 ;
      RECT 37.08 18.61 37.37 28.34 ;
      RECT 41.34 18.61 41.63 28.34 ;
      RECT 45.6 18.61 45.89 28.34 ;
      RECT 49.86 18.61 50.15 28.34 ;
      RECT 3.66 18.79 3.82 20.99 ;
      RECT 5.04 18.79 5.2 23.33 ;
      RECT 6.42 18.79 6.58 20.99 ;
      RECT 7.92 18.79 8.08 20.99 ;
      RECT 9.3 18.79 9.46 23.33 ;
      RECT 10.68 18.79 10.84 20.99 ;
      RECT 12.18 18.79 12.34 20.99 ;
      RECT 13.56 18.79 13.72 23.33 ;
      RECT 14.94 18.79 15.1 20.99 ;
      RECT 16.44 18.79 16.6 20.99 ;
      RECT 17.82 18.79 17.98 23.33 ;
      RECT 19.2 18.79 19.36 20.99 ;
      RECT 20.7 18.79 20.86 20.99 ;
      RECT 22.08 18.79 22.24 23.33 ;
      RECT 23.46 18.79 23.62 20.99 ;
      RECT 24.96 18.79 25.12 20.99 ;
      RECT 26.34 18.79 26.5 25.675 ;
      RECT 27.72 18.79 27.88 20.99 ;
      RECT 29.22 18.79 29.38 20.99 ;
      RECT 30.6 18.79 30.76 25.675 ;
      RECT 31.98 18.79 32.14 20.99 ;
      RECT 33.48 18.79 33.64 20.99 ;
      RECT 34.86 18.79 35.02 23.33 ;
      RECT 36.24 18.79 36.4 20.99 ;
      RECT 37.74 18.79 37.9 20.99 ;
      RECT 39.12 18.79 39.28 23.33 ;
      RECT 40.5 18.79 40.66 20.99 ;
      RECT 42 18.79 42.16 20.99 ;
      RECT 43.38 18.79 43.54 23.33 ;
      RECT 44.76 18.79 44.92 20.99 ;
      RECT 46.26 18.79 46.42 20.99 ;
      RECT 47.64 18.79 47.8 23.33 ;
      RECT 49.02 18.79 49.18 20.99 ;
      RECT 50.52 18.79 50.68 20.99 ;
      RECT 51.9 18.79 52.06 23.33 ;
      RECT 53.28 18.79 53.44 20.99 ;
      RECT 3.635 20.99 3.845 21.28 ;
      RECT 6.395 20.99 6.605 21.28 ;
      RECT 7.895 20.99 8.105 21.28 ;
      RECT 10.655 20.99 10.865 21.28 ;
      RECT 12.155 20.99 12.365 21.28 ;
      RECT 14.915 20.99 15.125 21.28 ;
      RECT 16.415 20.99 16.625 21.28 ;
      RECT 19.175 20.99 19.385 21.28 ;
      RECT 20.675 20.99 20.885 21.28 ;
      RECT 23.435 20.99 23.645 21.28 ;
      RECT 24.935 20.99 25.145 21.28 ;
      RECT 27.695 20.99 27.905 21.28 ;
      RECT 29.195 20.99 29.405 21.28 ;
      RECT 31.955 20.99 32.165 21.28 ;
      RECT 33.455 20.99 33.665 21.28 ;
      RECT 36.215 20.99 36.425 21.28 ;
      RECT 37.715 20.99 37.925 21.28 ;
      RECT 40.475 20.99 40.685 21.28 ;
      RECT 41.975 20.99 42.185 21.28 ;
      RECT 44.735 20.99 44.945 21.28 ;
      RECT 46.235 20.99 46.445 21.28 ;
      RECT 48.995 20.99 49.205 21.28 ;
      RECT 50.495 20.99 50.705 21.28 ;
      RECT 53.255 20.99 53.465 21.28 ;
      RECT 3.66 21.28 3.82 28.16 ;
      RECT 6.42 21.28 6.58 28.16 ;
      RECT 7.92 21.28 8.08 28.16 ;
      RECT 10.68 21.28 10.84 28.16 ;
      RECT 12.18 21.28 12.34 28.16 ;
      RECT 14.94 21.28 15.1 28.16 ;
      RECT 16.44 21.28 16.6 28.16 ;
      RECT 19.2 21.28 19.36 28.16 ;
      RECT 20.7 21.28 20.86 28.16 ;
      RECT 23.46 21.28 23.62 28.16 ;
      RECT 24.96 21.28 25.12 28.16 ;
      RECT 27.72 21.28 27.88 28.16 ;
      RECT 29.22 21.28 29.38 28.16 ;
      RECT 31.98 21.28 32.14 28.16 ;
      RECT 33.48 21.28 33.64 28.16 ;
      RECT 36.24 21.28 36.4 28.16 ;
      RECT 37.74 21.28 37.9 28.16 ;
      RECT 40.5 21.28 40.66 28.16 ;
      RECT 42 21.28 42.16 28.16 ;
      RECT 44.76 21.28 44.92 28.16 ;
      RECT 46.26 21.28 46.42 28.16 ;
      RECT 49.02 21.28 49.18 28.16 ;
      RECT 50.52 21.28 50.68 28.16 ;
      RECT 53.28 21.28 53.44 28.16 ;
      RECT 5.015 23.33 5.225 23.62 ;
      RECT 9.275 23.33 9.485 23.62 ;
      RECT 13.535 23.33 13.745 23.62 ;
      RECT 17.795 23.33 18.005 23.62 ;
      RECT 22.055 23.33 22.265 23.62 ;
      RECT 34.835 23.33 35.045 23.62 ;
      RECT 39.095 23.33 39.305 23.62 ;
      RECT 43.355 23.33 43.565 23.62 ;
      RECT 47.615 23.33 47.825 23.62 ;
      RECT 51.875 23.33 52.085 23.62 ;
      RECT 5.04 23.62 5.2 28.16 ;
      RECT 9.3 23.62 9.46 28.16 ;
      RECT 13.56 23.62 13.72 28.16 ;
      RECT 17.82 23.62 17.98 28.16 ;
      RECT 22.08 23.62 22.24 28.16 ;
      RECT 34.86 23.62 35.02 28.16 ;
      RECT 39.12 23.62 39.28 28.16 ;
      RECT 43.38 23.62 43.54 28.16 ;
      RECT 47.64 23.62 47.8 28.16 ;
      RECT 51.9 23.62 52.06 28.16 ;
      RECT 26.315 25.675 26.525 25.965 ;
      RECT 30.575 25.675 30.785 25.965 ;
      RECT 26.34 25.965 26.5 28.16 ;
      RECT 30.6 25.965 30.76 28.16 ;
      RECT 3 28.34 6.31 28.6 ;
      RECT 7.26 28.34 10.57 28.6 ;
      RECT 11.52 28.34 14.83 28.6 ;
      RECT 15.78 28.34 19.09 28.6 ;
      RECT 20.04 28.34 23.35 28.6 ;
      RECT 24.3 28.34 27.61 28.6 ;
      RECT 28.56 28.34 31.87 28.6 ;
      RECT 32.82 28.34 36.13 28.6 ;
      RECT 37.08 28.34 40.39 28.6 ;
      RECT 41.34 28.34 44.65 28.6 ;
      RECT 45.6 28.34 48.91 28.6 ;
      RECT 49.86 28.34 53.17 28.6 ;
      RECT 3 29.64 4.57 29.9 ;
      RECT 3 29.9 3.29 38.26 ;
      RECT 3.66 30.08 3.82 31.935 ;
      RECT 4.17 30.08 4.33 33.935 ;
      RECT 4.68 30.08 4.84 31.935 ;
      RECT 3.635 31.935 3.845 32.225 ;
      RECT 4.655 31.935 4.865 32.225 ;
      RECT 3.66 32.225 3.82 38.08 ;
      RECT 4.68 32.225 4.84 38.08 ;
      RECT 4.145 33.935 4.355 34.225 ;
      RECT 4.17 34.225 4.33 38.08 ;
      RECT 3 38.26 4.57 38.52 ;
      RECT 0.5 40.08 55.51 40.58 ;
    LAYER Metal2 ;
      RECT 3 3.06 25.95 3.46 ;
      RECT 3 3.79 25.95 4.19 ;
      RECT 3 4.52 25.95 4.92 ;
      RECT 3 7.9 25.95 8.3 ;
      RECT 3 8.63 25.95 9.03 ;
      RECT 3 9.36 25.95 9.76 ;
      RECT 3 20.935 68.01 21.335 ;
      RECT 3 23.275 68.01 23.675 ;
      RECT 3 25.62 68.01 26.02 ;
      RECT 3 31.88 68.01 32.28 ;
      RECT 3 33.88 68.01 34.28 ;
      RECT 3 35.88 68.01 36.28 ;
  END
END kartank_core

END LIBRARY
