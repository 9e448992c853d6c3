# Written by kartank build from the layout of kartank_core; rebuild it rather than edit it.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO kartank_core
  CLASS BLOCK ;
  FOREIGN kartank_core 0 0 ;
  ORIGIN 0 0 ;
  SIZE 76.77 BY 43.605 ;
  PIN outp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 19.58 0.125 21.58 13.465 ;
    END
  END outp
  PIN outn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 25.58 0.125 27.58 13.465 ;
    END
  END outn
  PIN ctap
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 68.77 16.965 70.77 43.105 ;
    END
  END ctap
  PIN en
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 74.77 16.965 76.77 43.105 ;
    END
  END en
  PIN ibias
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 71.77 16.965 73.77 43.105 ;
    END
  END ibias
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 65.77 16.965 67.77 43.105 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 22.58 0.125 24.58 13.465 ;
    END
  END vss
  OBS
    LAYER li1 ;
      RECT 0.5 0.125 18.58 0.625 ;
      RECT 0.5 0.625 1 12.965 ;
      RECT 18.08 0.625 18.58 13.465 ;
      RECT 3.82 2.265 4.15 2.435 ;
      RECT 5.77 2.265 6.1 2.435 ;
      RECT 8.22 2.265 8.55 2.435 ;
      RECT 10.67 2.265 11 2.435 ;
      RECT 13.12 2.265 13.45 2.435 ;
      RECT 15.55 2.265 15.88 2.435 ;
      RECT 3.68 2.605 3.85 5.855 ;
      RECT 4.12 2.605 4.29 5.855 ;
      RECT 5.61 2.605 5.78 5.855 ;
      RECT 6.09 2.605 6.26 5.855 ;
      RECT 6.57 2.605 6.74 5.855 ;
      RECT 8.06 2.605 8.23 5.855 ;
      RECT 8.54 2.605 8.71 5.855 ;
      RECT 9.02 2.605 9.19 5.855 ;
      RECT 10.51 2.605 10.68 5.855 ;
      RECT 10.99 2.605 11.16 5.855 ;
      RECT 11.47 2.605 11.64 5.855 ;
      RECT 12.96 2.605 13.13 5.855 ;
      RECT 13.44 2.605 13.61 5.855 ;
      RECT 13.92 2.605 14.09 5.855 ;
      RECT 15.41 2.605 15.58 5.855 ;
      RECT 15.85 2.605 16.02 5.855 ;
      RECT 3.82 6.025 4.15 6.195 ;
      RECT 6.25 6.025 6.58 6.195 ;
      RECT 8.7 6.025 9.03 6.195 ;
      RECT 11.15 6.025 11.48 6.195 ;
      RECT 13.6 6.025 13.93 6.195 ;
      RECT 15.55 6.025 15.88 6.195 ;
      RECT 3.82 7.395 4.15 7.565 ;
      RECT 5.77 7.395 6.1 7.565 ;
      RECT 8.22 7.395 8.55 7.565 ;
      RECT 10.67 7.395 11 7.565 ;
      RECT 13.12 7.395 13.45 7.565 ;
      RECT 15.55 7.395 15.88 7.565 ;
      RECT 3.68 7.735 3.85 10.985 ;
      RECT 4.12 7.735 4.29 10.985 ;
      RECT 5.61 7.735 5.78 10.985 ;
      RECT 6.09 7.735 6.26 10.985 ;
      RECT 6.57 7.735 6.74 10.985 ;
      RECT 8.06 7.735 8.23 10.985 ;
      RECT 8.54 7.735 8.71 10.985 ;
      RECT 9.02 7.735 9.19 10.985 ;
      RECT 10.51 7.735 10.68 10.985 ;
      RECT 10.99 7.735 11.16 10.985 ;
      RECT 11.47 7.735 11.64 10.985 ;
      RECT 12.96 7.735 13.13 10.985 ;
      RECT 13.44 7.735 13.61 10.985 ;
      RECT 13.92 7.735 14.09 10.985 ;
      RECT 15.41 7.735 15.58 10.985 ;
      RECT 15.85 7.735 16.02 10.985 ;
      RECT 3.82 11.155 4.15 11.325 ;
      RECT 6.25 11.155 6.58 11.325 ;
      RECT 8.7 11.155 9.03 11.325 ;
      RECT 11.15 11.155 11.48 11.325 ;
      RECT 13.6 11.155 13.93 11.325 ;
      RECT 15.55 11.155 15.88 11.325 ;
      RECT 0.5 12.965 18.08 13.465 ;
      RECT 0.5 16.965 64.77 17.465 ;
      RECT 0.5 17.465 1 34.6 ;
      RECT 64.27 17.465 64.77 43.105 ;
      RECT 3.91 19.06 4.91 19.23 ;
      RECT 5.2 19.06 6.2 19.23 ;
      RECT 6.49 19.06 7.49 19.23 ;
      RECT 7.78 19.06 8.78 19.23 ;
      RECT 10.56 19.06 11.56 19.23 ;
      RECT 11.85 19.06 12.85 19.23 ;
      RECT 13.14 19.06 14.14 19.23 ;
      RECT 14.43 19.06 15.43 19.23 ;
      RECT 17.21 19.06 18.21 19.23 ;
      RECT 18.5 19.06 19.5 19.23 ;
      RECT 19.79 19.06 20.79 19.23 ;
      RECT 21.08 19.06 22.08 19.23 ;
      RECT 23.86 19.06 24.86 19.23 ;
      RECT 25.15 19.06 26.15 19.23 ;
      RECT 26.44 19.06 27.44 19.23 ;
      RECT 27.73 19.06 28.73 19.23 ;
      RECT 30.51 19.06 31.51 19.23 ;
      RECT 31.8 19.06 32.8 19.23 ;
      RECT 33.09 19.06 34.09 19.23 ;
      RECT 34.38 19.06 35.38 19.23 ;
      RECT 37.16 19.06 38.16 19.23 ;
      RECT 38.45 19.06 39.45 19.23 ;
      RECT 39.74 19.06 40.74 19.23 ;
      RECT 41.03 19.06 42.03 19.23 ;
      RECT 43.81 19.06 44.81 19.23 ;
      RECT 45.1 19.06 46.1 19.23 ;
      RECT 46.39 19.06 47.39 19.23 ;
      RECT 47.68 19.06 48.68 19.23 ;
      RECT 50.46 19.06 51.46 19.23 ;
      RECT 51.75 19.06 52.75 19.23 ;
      RECT 53.04 19.06 54.04 19.23 ;
      RECT 54.33 19.06 55.33 19.23 ;
      RECT 57.11 19.06 58.11 19.23 ;
      RECT 58.4 19.06 59.4 19.23 ;
      RECT 59.69 19.06 60.69 19.23 ;
      RECT 60.98 19.06 61.98 19.23 ;
      RECT 3.68 19.445 3.85 25.295 ;
      RECT 4.97 19.445 5.14 25.295 ;
      RECT 6.26 19.445 6.43 25.295 ;
      RECT 7.55 19.445 7.72 25.295 ;
      RECT 8.84 19.445 9.01 25.295 ;
      RECT 10.33 19.445 10.5 25.295 ;
      RECT 11.62 19.445 11.79 25.295 ;
      RECT 12.91 19.445 13.08 25.295 ;
      RECT 14.2 19.445 14.37 25.295 ;
      RECT 15.49 19.445 15.66 25.295 ;
      RECT 16.98 19.445 17.15 25.295 ;
      RECT 18.27 19.445 18.44 25.295 ;
      RECT 19.56 19.445 19.73 25.295 ;
      RECT 20.85 19.445 21.02 25.295 ;
      RECT 22.14 19.445 22.31 25.295 ;
      RECT 23.63 19.445 23.8 25.295 ;
      RECT 24.92 19.445 25.09 25.295 ;
      RECT 26.21 19.445 26.38 25.295 ;
      RECT 27.5 19.445 27.67 25.295 ;
      RECT 28.79 19.445 28.96 25.295 ;
      RECT 30.28 19.445 30.45 25.295 ;
      RECT 31.57 19.445 31.74 25.295 ;
      RECT 32.86 19.445 33.03 25.295 ;
      RECT 34.15 19.445 34.32 25.295 ;
      RECT 35.44 19.445 35.61 25.295 ;
      RECT 36.93 19.445 37.1 25.295 ;
      RECT 38.22 19.445 38.39 25.295 ;
      RECT 39.51 19.445 39.68 25.295 ;
      RECT 40.8 19.445 40.97 25.295 ;
      RECT 42.09 19.445 42.26 25.295 ;
      RECT 43.58 19.445 43.75 25.295 ;
      RECT 44.87 19.445 45.04 25.295 ;
      RECT 46.16 19.445 46.33 25.295 ;
      RECT 47.45 19.445 47.62 25.295 ;
      RECT 48.74 19.445 48.91 25.295 ;
      RECT 50.23 19.445 50.4 25.295 ;
      RECT 51.52 19.445 51.69 25.295 ;
      RECT 52.81 19.445 52.98 25.295 ;
      RECT 54.1 19.445 54.27 25.295 ;
      RECT 55.39 19.445 55.56 25.295 ;
      RECT 56.88 19.445 57.05 25.295 ;
      RECT 58.17 19.445 58.34 25.295 ;
      RECT 59.46 19.445 59.63 25.295 ;
      RECT 60.75 19.445 60.92 25.295 ;
      RECT 62.04 19.445 62.21 25.295 ;
      RECT 3.91 25.51 4.91 25.68 ;
      RECT 5.2 25.51 6.2 25.68 ;
      RECT 6.49 25.51 7.49 25.68 ;
      RECT 7.78 25.51 8.78 25.68 ;
      RECT 10.56 25.51 11.56 25.68 ;
      RECT 11.85 25.51 12.85 25.68 ;
      RECT 13.14 25.51 14.14 25.68 ;
      RECT 14.43 25.51 15.43 25.68 ;
      RECT 17.21 25.51 18.21 25.68 ;
      RECT 18.5 25.51 19.5 25.68 ;
      RECT 19.79 25.51 20.79 25.68 ;
      RECT 21.08 25.51 22.08 25.68 ;
      RECT 23.86 25.51 24.86 25.68 ;
      RECT 25.15 25.51 26.15 25.68 ;
      RECT 26.44 25.51 27.44 25.68 ;
      RECT 27.73 25.51 28.73 25.68 ;
      RECT 30.51 25.51 31.51 25.68 ;
      RECT 31.8 25.51 32.8 25.68 ;
      RECT 33.09 25.51 34.09 25.68 ;
      RECT 34.38 25.51 35.38 25.68 ;
      RECT 37.16 25.51 38.16 25.68 ;
      RECT 38.45 25.51 39.45 25.68 ;
      RECT 39.74 25.51 40.74 25.68 ;
      RECT 41.03 25.51 42.03 25.68 ;
      RECT 43.81 25.51 44.81 25.68 ;
      RECT 45.1 25.51 46.1 25.68 ;
      RECT 46.39 25.51 47.39 25.68 ;
      RECT 47.68 25.51 48.68 25.68 ;
      RECT 50.46 25.51 51.46 25.68 ;
      RECT 51.75 25.51 52.75 25.68 ;
      RECT 53.04 25.51 54.04 25.68 ;
      RECT 54.33 25.51 55.33 25.68 ;
      RECT 57.11 25.51 58.11 25.68 ;
      RECT 58.4 25.51 59.4 25.68 ;
      RECT 59.69 25.51 60.69 25.68 ;
      RECT 60.98 25.51 61.98 25.68 ;
      RECT 3.91 26.88 4.91 27.05 ;
      RECT 5.2 26.88 6.2 27.05 ;
      RECT 6.49 26.88 7.49 27.05 ;
      RECT 7.78 26.88 8.78 27.05 ;
      RECT 10.56 26.88 11.56 27.05 ;
      RECT 11.85 26.88 12.85 27.05 ;
      RECT 13.14 26.88 14.14 27.05 ;
      RECT 14.43 26.88 15.43 27.05 ;
      RECT 17.21 26.88 18.21 27.05 ;
      RECT 18.5 26.88 19.5 27.05 ;
      RECT 19.79 26.88 20.79 27.05 ;
      RECT 21.08 26.88 22.08 27.05 ;
      RECT 23.86 26.88 24.86 27.05 ;
      RECT 25.15 26.88 26.15 27.05 ;
      RECT 26.44 26.88 27.44 27.05 ;
      RECT 27.73 26.88 28.73 27.05 ;
      RECT 30.51 26.88 31.51 27.05 ;
      RECT 31.8 26.88 32.8 27.05 ;
      RECT 33.09 26.88 34.09 27.05 ;
      RECT 34.38 26.88 35.38 27.05 ;
      RECT 37.16 26.88 38.16 27.05 ;
      RECT 38.45 26.88 39.45 27.05 ;
      RECT 39.74 26.88 40.74 27.05 ;
      RECT 41.03 26.88 42.03 27.05 ;
      RECT 43.81 26.88 44.81 27.05 ;
      RECT 45.1 26.88 46.1 27.05 ;
      RECT 46.39 26.88 47.39 27.05 ;
      RECT 47.68 26.88 48.68 27.05 ;
      RECT 50.46 26.88 51.46 27.05 ;
      RECT 51.75 26.88 52.75 27.05 ;
      RECT 53.04 26.88 54.04 27.05 ;
      RECT 54.33 26.88 55.33 27.05 ;
      RECT 57.11 26.88 58.11 27.05 ;
      RECT 58.4 26.88 59.4 27.05 ;
      RECT 59.69 26.88 60.69 27.05 ;
      RECT 60.98 26.88 61.98 27.05 ;
      RECT 3.68 27.265 3.85 33.115 ;
      RECT 4.97 27.265 5.14 33.115 ;
      RECT 6.26 27.265 6.43 33.115 ;
      RECT 7.55 27.265 7.72 33.115 ;
      RECT 8.84 27.265 9.01 33.115 ;
      RECT 10.33 27.265 10.5 33.115 ;
      RECT 11.62 27.265 11.79 33.115 ;
      RECT 12.91 27.265 13.08 33.115 ;
      RECT 14.2 27.265 14.37 33.115 ;
      RECT 15.49 27.265 15.66 33.115 ;
      RECT 16.98 27.265 17.15 33.115 ;
      RECT 18.27 27.265 18.44 33.115 ;
      RECT 19.56 27.265 19.73 33.115 ;
      RECT 20.85 27.265 21.02 33.115 ;
      RECT 22.14 27.265 22.31 33.115 ;
      RECT 23.63 27.265 23.8 33.115 ;
      RECT 24.92 27.265 25.09 33.115 ;
      RECT 26.21 27.265 26.38 33.115 ;
      RECT 27.5 27.265 27.67 33.115 ;
      RECT 28.79 27.265 28.96 33.115 ;
      RECT 30.28 27.265 30.45 33.115 ;
      RECT 31.57 27.265 31.74 33.115 ;
      RECT 32.86 27.265 33.03 33.115 ;
      RECT 34.15 27.265 34.32 33.115 ;
      RECT 35.44 27.265 35.61 33.115 ;
      RECT 36.93 27.265 37.1 33.115 ;
      RECT 38.22 27.265 38.39 33.115 ;
      RECT 39.51 27.265 39.68 33.115 ;
      RECT 40.8 27.265 40.97 33.115 ;
      RECT 42.09 27.265 42.26 33.115 ;
      RECT 43.58 27.265 43.75 33.115 ;
      RECT 44.87 27.265 45.04 33.115 ;
      RECT 46.16 27.265 46.33 33.115 ;
      RECT 47.45 27.265 47.62 33.115 ;
      RECT 48.74 27.265 48.91 33.115 ;
      RECT 50.23 27.265 50.4 33.115 ;
      RECT 51.52 27.265 51.69 33.115 ;
      RECT 52.81 27.265 52.98 33.115 ;
      RECT 54.1 27.265 54.27 33.115 ;
      RECT 55.39 27.265 55.56 33.115 ;
      RECT 56.88 27.265 57.05 33.115 ;
      RECT 58.17 27.265 58.34 33.115 ;
      RECT 59.46 27.265 59.63 33.115 ;
      RECT 60.75 27.265 60.92 33.115 ;
      RECT 62.04 27.265 62.21 33.115 ;
      RECT 3.91 33.33 4.91 33.5 ;
      RECT 5.2 33.33 6.2 33.5 ;
      RECT 6.49 33.33 7.49 33.5 ;
      RECT 7.78 33.33 8.78 33.5 ;
      RECT 10.56 33.33 11.56 33.5 ;
      RECT 11.85 33.33 12.85 33.5 ;
      RECT 13.14 33.33 14.14 33.5 ;
      RECT 14.43 33.33 15.43 33.5 ;
      RECT 17.21 33.33 18.21 33.5 ;
      RECT 18.5 33.33 19.5 33.5 ;
      RECT 19.79 33.33 20.79 33.5 ;
      RECT 21.08 33.33 22.08 33.5 ;
      RECT 23.86 33.33 24.86 33.5 ;
      RECT 25.15 33.33 26.15 33.5 ;
      RECT 26.44 33.33 27.44 33.5 ;
      RECT 27.73 33.33 28.73 33.5 ;
      RECT 30.51 33.33 31.51 33.5 ;
      RECT 31.8 33.33 32.8 33.5 ;
      RECT 33.09 33.33 34.09 33.5 ;
      RECT 34.38 33.33 35.38 33.5 ;
      RECT 37.16 33.33 38.16 33.5 ;
      RECT 38.45 33.33 39.45 33.5 ;
      RECT 39.74 33.33 40.74 33.5 ;
      RECT 41.03 33.33 42.03 33.5 ;
      RECT 43.81 33.33 44.81 33.5 ;
      RECT 45.1 33.33 46.1 33.5 ;
      RECT 46.39 33.33 47.39 33.5 ;
      RECT 47.68 33.33 48.68 33.5 ;
      RECT 50.46 33.33 51.46 33.5 ;
      RECT 51.75 33.33 52.75 33.5 ;
      RECT 53.04 33.33 54.04 33.5 ;
      RECT 54.33 33.33 55.33 33.5 ;
      RECT 57.11 33.33 58.11 33.5 ;
      RECT 58.4 33.33 59.4 33.5 ;
      RECT 59.69 33.33 60.69 33.5 ;
      RECT 60.98 33.33 61.98 33.5 ;
      RECT 0.5 34.6 64.27 35.1 ;
      RECT 0.5 35.1 1 42.605 ;
      RECT 3.84 36.2 4.17 36.37 ;
      RECT 4.8 36.2 5.13 36.37 ;
      RECT 3.68 36.585 3.85 40.625 ;
      RECT 4.16 36.585 4.33 40.625 ;
      RECT 4.64 36.585 4.81 40.625 ;
      RECT 5.12 36.585 5.29 40.625 ;
      RECT 4.32 40.84 4.65 41.01 ;
      RECT 0.5 42.605 64.27 43.105 ;
    LAYER met1 ;
      RECT 0.5 0.125 18.58 0.625 ;
      RECT 0.5 0.625 1 12.965 ;
      RECT 18.08 0.625 18.58 13.465 ;
      RECT 3 2.235 4.13 2.465 ;
      RECT 4.93 2.235 6.08 2.465 ;
      RECT 7.38 2.235 8.53 2.465 ;
      RECT 9.83 2.235 10.98 2.465 ;
      RECT 12.28 2.235 13.43 2.465 ;
      RECT 14.73 2.235 15.86 2.465 ;
      RECT 3 2.465 3.32 5.995 ;
      RECT 4.93 2.465 5.25 5.995 ;
      RECT 7.38 2.465 7.7 5.995 ;
      RECT 9.83 2.465 10.15 5.995 ;
      RECT 12.28 2.465 12.6 5.995 ;
      RECT 14.73 2.465 15.05 5.995 ;
      RECT 3.65 2.625 3.88 4.07 ;
      RECT 4.09 2.625 4.32 4.07 ;
      RECT 5.58 2.625 5.81 4.07 ;
      RECT 6.06 2.625 6.29 3.265 ;
      RECT 6.54 2.625 6.77 4.07 ;
      RECT 8.03 2.625 8.26 4.07 ;
      RECT 8.51 2.625 8.74 4.87 ;
      RECT 8.99 2.625 9.22 4.07 ;
      RECT 10.48 2.625 10.71 4.07 ;
      RECT 10.96 2.625 11.19 4.87 ;
      RECT 11.44 2.625 11.67 4.07 ;
      RECT 12.93 2.625 13.16 4.07 ;
      RECT 13.41 2.625 13.64 3.265 ;
      RECT 13.89 2.625 14.12 4.07 ;
      RECT 15.38 2.625 15.61 4.07 ;
      RECT 15.82 2.625 16.05 4.07 ;
      RECT 6.045 3.265 6.305 3.585 ;
      RECT 13.395 3.265 13.655 3.585 ;
      RECT 6.06 3.585 6.29 5.835 ;
      RECT 13.41 3.585 13.64 5.835 ;
      RECT 3.635 4.07 3.895 4.39 ;
      RECT 4.075 4.07 4.335 4.39 ;
      RECT 5.565 4.07 5.825 4.39 ;
      RECT 6.525 4.07 6.785 4.39 ;
      RECT 8.015 4.07 8.275 4.39 ;
      RECT 8.975 4.07 9.235 4.39 ;
      RECT 10.465 4.07 10.725 4.39 ;
      RECT 11.425 4.07 11.685 4.39 ;
      RECT 12.915 4.07 13.175 4.39 ;
      RECT 13.875 4.07 14.135 4.39 ;
      RECT 15.365 4.07 15.625 4.39 ;
      RECT 15.805 4.07 16.065 4.39 ;
      RECT 3.65 4.39 3.88 5.835 ;
      RECT 4.09 4.39 4.32 5.835 ;
      RECT 5.58 4.39 5.81 5.835 ;
      RECT 6.54 4.39 6.77 5.835 ;
      RECT 8.03 4.39 8.26 5.835 ;
      RECT 8.99 4.39 9.22 5.835 ;
      RECT 10.48 4.39 10.71 5.835 ;
      RECT 11.44 4.39 11.67 5.835 ;
      RECT 12.93 4.39 13.16 5.835 ;
      RECT 13.89 4.39 14.12 5.835 ;
      RECT 15.38 4.39 15.61 5.835 ;
      RECT 15.82 4.39 16.05 5.835 ;
      RECT 8.495 4.87 8.755 5.19 ;
      RECT 10.945 4.87 11.205 5.19 ;
      RECT 8.51 5.19 8.74 5.835 ;
      RECT 10.96 5.19 11.19 5.835 ;
      RECT 3 5.995 4.13 6.225 ;
      RECT 4.93 5.995 6.56 6.225 ;
      RECT 7.38 5.995 9.01 6.225 ;
      RECT 9.83 5.995 11.46 6.225 ;
      RECT 12.28 5.995 13.91 6.225 ;
      RECT 14.73 5.995 15.86 6.225 ;
      RECT 3 7.365 4.13 7.595 ;
      RECT 4.93 7.365 6.08 7.595 ;
      RECT 7.38 7.365 8.53 7.595 ;
      RECT 9.83 7.365 10.98 7.595 ;
      RECT 12.28 7.365 13.43 7.595 ;
      RECT 14.73 7.365 15.86 7.595 ;
      RECT 3 7.595 3.32 11.125 ;
      RECT 4.93 7.595 5.25 11.125 ;
      RECT 7.38 7.595 7.7 11.125 ;
      RECT 9.83 7.595 10.15 11.125 ;
      RECT 12.28 7.595 12.6 11.125 ;
      RECT 14.73 7.595 15.05 11.125 ;
      RECT 3.65 7.755 3.88 9.2 ;
      RECT 4.09 7.755 4.32 9.2 ;
      RECT 5.58 7.755 5.81 9.2 ;
      RECT 6.06 7.755 6.29 10.005 ;
      RECT 6.54 7.755 6.77 9.2 ;
      RECT 8.03 7.755 8.26 9.2 ;
      RECT 8.51 7.755 8.74 8.4 ;
      RECT 8.99 7.755 9.22 9.2 ;
      RECT 10.48 7.755 10.71 9.2 ;
      RECT 10.96 7.755 11.19 8.4 ;
      RECT 11.44 7.755 11.67 9.2 ;
      RECT 12.93 7.755 13.16 9.2 ;
      RECT 13.41 7.755 13.64 10.005 ;
      RECT 13.89 7.755 14.12 9.2 ;
      RECT 15.38 7.755 15.61 9.2 ;
      RECT 15.82 7.755 16.05 9.2 ;
      RECT 8.495 8.4 8.755 8.72 ;
      RECT 10.945 8.4 11.205 8.72 ;
      RECT 8.51 8.72 8.74 10.965 ;
      RECT 10.96 8.72 11.19 10.965 ;
      RECT 3.635 9.2 3.895 9.52 ;
      RECT 4.075 9.2 4.335 9.52 ;
      RECT 5.565 9.2 5.825 9.52 ;
      RECT 6.525 9.2 6.785 9.52 ;
      RECT 8.015 9.2 8.275 9.52 ;
      RECT 8.975 9.2 9.235 9.52 ;
      RECT 10.465 9.2 10.725 9.52 ;
      RECT 11.425 9.2 11.685 9.52 ;
      RECT 12.915 9.2 13.175 9.52 ;
      RECT 13.875 9.2 14.135 9.52 ;
      RECT 15.365 9.2 15.625 9.52 ;
      RECT 15.805 9.2 16.065 9.52 ;
      RECT 3.65 9.52 3.88 10.965 ;
      RECT 4.09 9.52 4.32 10.965 ;
      RECT 5.58 9.52 5.81 10.965 ;
      RECT 6.54 9.52 6.77 10.965 ;
      RECT 8.03 9.52 8.26 10.965 ;
      RECT 8.99 9.52 9.22 10.965 ;
      RECT 10.48 9.52 10.71 10.965 ;
      RECT 11.44 9.52 11.67 10.965 ;
      RECT 12.93 9.52 13.16 10.965 ;
      RECT 13.89 9.52 14.12 10.965 ;
      RECT 15.38 9.52 15.61 10.965 ;
      RECT 15.82 9.52 16.05 10.965 ;
      RECT 6.045 10.005 6.305 10.325 ;
      RECT 13.395 10.005 13.655 10.325 ;
      RECT 6.06 10.325 6.29 10.965 ;
      RECT 13.41 10.325 13.64 10.965 ;
      RECT 3 11.125 4.13 11.355 ;
      RECT 4.93 11.125 6.56 11.355 ;
      RECT 7.38 11.125 9.01 11.355 ;
      RECT 9.83 11.125 11.46 11.355 ;
      RECT 12.28 11.125 13.91 11.355 ;
      RECT 14.73 11.125 15.86 11.355 ;
      RECT 0.5 12.965 18.08 13.465 ;
      RECT 0.5 16.965 64.77 17.465 ;
      RECT 0.5 17.465 1 34.6 ;
      RECT 64.27 17.465 64.77 43.105 ;
      RECT 3 19.03 8.76 19.26 ;
      RECT 9.65 19.03 15.41 19.26 ;
      RECT 16.3 19.03 22.06 19.26 ;
      RECT 22.95 19.03 28.71 19.26 ;
      RECT 29.6 19.03 35.36 19.26 ;
      RECT 36.25 19.03 42.01 19.26 ;
      RECT 42.9 19.03 48.66 19.26 ;
      RECT 49.55 19.03 55.31 19.26 ;
      RECT 56.2 19.03 61.96 19.26 ;
      RECT 3 19.26 3.32 25.48 ;
      RECT 9.65 19.26 9.97 25.48 ;
      RECT 16.3 19.26 16.62 25.48 ;
      RECT 22.95 19.26 23.27 25.48 ;
      RECT 29.6 19.26 29.92 25.48 ;
      RECT 36.25 19.26 36.57 25.48 ;
      RECT 42.9 19.26 43.22 25.48 ;
      RECT 49.55 19.26 49.87 25.48 ;
      RECT 56.2 19.26 56.52 25.48 ;
      RECT 3.65 19.465 3.88 20.755 ;
      RECT 4.94 19.465 5.17 22.21 ;
      RECT 6.23 19.465 6.46 20.755 ;
      RECT 7.52 19.465 7.75 22.21 ;
      RECT 8.81 19.465 9.04 20.755 ;
      RECT 10.3 19.465 10.53 20.755 ;
      RECT 11.59 19.465 11.82 22.21 ;
      RECT 12.88 19.465 13.11 20.755 ;
      RECT 14.17 19.465 14.4 22.21 ;
      RECT 15.46 19.465 15.69 20.755 ;
      RECT 16.95 19.465 17.18 20.755 ;
      RECT 18.24 19.465 18.47 22.21 ;
      RECT 19.53 19.465 19.76 20.755 ;
      RECT 20.82 19.465 21.05 22.21 ;
      RECT 22.11 19.465 22.34 20.755 ;
      RECT 23.6 19.465 23.83 20.755 ;
      RECT 24.89 19.465 25.12 22.21 ;
      RECT 26.18 19.465 26.41 20.755 ;
      RECT 27.47 19.465 27.7 22.21 ;
      RECT 28.76 19.465 28.99 20.755 ;
      RECT 30.25 19.465 30.48 20.755 ;
      RECT 31.54 19.465 31.77 23.66 ;
      RECT 32.83 19.465 33.06 20.755 ;
      RECT 34.12 19.465 34.35 23.66 ;
      RECT 35.41 19.465 35.64 20.755 ;
      RECT 36.9 19.465 37.13 20.755 ;
      RECT 38.19 19.465 38.42 22.21 ;
      RECT 39.48 19.465 39.71 20.755 ;
      RECT 40.77 19.465 41 22.21 ;
      RECT 42.06 19.465 42.29 20.755 ;
      RECT 43.55 19.465 43.78 20.755 ;
      RECT 44.84 19.465 45.07 22.21 ;
      RECT 46.13 19.465 46.36 20.755 ;
      RECT 47.42 19.465 47.65 22.21 ;
      RECT 48.71 19.465 48.94 20.755 ;
      RECT 50.2 19.465 50.43 20.755 ;
      RECT 51.49 19.465 51.72 22.21 ;
      RECT 52.78 19.465 53.01 20.755 ;
      RECT 54.07 19.465 54.3 22.21 ;
      RECT 55.36 19.465 55.59 20.755 ;
      RECT 56.85 19.465 57.08 20.755 ;
      RECT 58.14 19.465 58.37 22.21 ;
      RECT 59.43 19.465 59.66 20.755 ;
      RECT 60.72 19.465 60.95 22.21 ;
      RECT 62.01 19.465 62.24 20.755 ;
      RECT 3.635 20.755 3.895 21.075 ;
      RECT 6.215 20.755 6.475 21.075 ;
      RECT 8.795 20.755 9.055 21.075 ;
      RECT 10.285 20.755 10.545 21.075 ;
      RECT 12.865 20.755 13.125 21.075 ;
      RECT 15.445 20.755 15.705 21.075 ;
      RECT 16.935 20.755 17.195 21.075 ;
      RECT 19.515 20.755 19.775 21.075 ;
      RECT 22.095 20.755 22.355 21.075 ;
      RECT 23.585 20.755 23.845 21.075 ;
      RECT 26.165 20.755 26.425 21.075 ;
      RECT 28.745 20.755 29.005 21.075 ;
      RECT 30.235 20.755 30.495 21.075 ;
      RECT 32.815 20.755 33.075 21.075 ;
      RECT 35.395 20.755 35.655 21.075 ;
      RECT 36.885 20.755 37.145 21.075 ;
      RECT 39.465 20.755 39.725 21.075 ;
      RECT 42.045 20.755 42.305 21.075 ;
      RECT 43.535 20.755 43.795 21.075 ;
      RECT 46.115 20.755 46.375 21.075 ;
      RECT 48.695 20.755 48.955 21.075 ;
      RECT 50.185 20.755 50.445 21.075 ;
      RECT 52.765 20.755 53.025 21.075 ;
      RECT 55.345 20.755 55.605 21.075 ;
      RECT 56.835 20.755 57.095 21.075 ;
      RECT 59.415 20.755 59.675 21.075 ;
      RECT 61.995 20.755 62.255 21.075 ;
      RECT 3.65 21.075 3.88 25.275 ;
      RECT 6.23 21.075 6.46 25.275 ;
      RECT 8.81 21.075 9.04 25.275 ;
      RECT 10.3 21.075 10.53 25.275 ;
      RECT 12.88 21.075 13.11 25.275 ;
      RECT 15.46 21.075 15.69 25.275 ;
      RECT 16.95 21.075 17.18 25.275 ;
      RECT 19.53 21.075 19.76 25.275 ;
      RECT 22.11 21.075 22.34 25.275 ;
      RECT 23.6 21.075 23.83 25.275 ;
      RECT 26.18 21.075 26.41 25.275 ;
      RECT 28.76 21.075 28.99 25.275 ;
      RECT 30.25 21.075 30.48 25.275 ;
      RECT 32.83 21.075 33.06 25.275 ;
      RECT 35.41 21.075 35.64 25.275 ;
      RECT 36.9 21.075 37.13 25.275 ;
      RECT 39.48 21.075 39.71 25.275 ;
      RECT 42.06 21.075 42.29 25.275 ;
      RECT 43.55 21.075 43.78 25.275 ;
      RECT 46.13 21.075 46.36 25.275 ;
      RECT 48.71 21.075 48.94 25.275 ;
      RECT 50.2 21.075 50.43 25.275 ;
      RECT 52.78 21.075 53.01 25.275 ;
      RECT 55.36 21.075 55.59 25.275 ;
      RECT 56.85 21.075 57.08 25.275 ;
      RECT 59.43 21.075 59.66 25.275 ;
      RECT 62.01 21.075 62.24 25.275 ;
      RECT 4.925 22.21 5.185 22.53 ;
      RECT 7.505 22.21 7.765 22.53 ;
      RECT 11.575 22.21 11.835 22.53 ;
      RECT 14.155 22.21 14.415 22.53 ;
      RECT 18.225 22.21 18.485 22.53 ;
      RECT 20.805 22.21 21.065 22.53 ;
      RECT 24.875 22.21 25.135 22.53 ;
      RECT 27.455 22.21 27.715 22.53 ;
      RECT 38.175 22.21 38.435 22.53 ;
      RECT 40.755 22.21 41.015 22.53 ;
      RECT 44.825 22.21 45.085 22.53 ;
      RECT 47.405 22.21 47.665 22.53 ;
      RECT 51.475 22.21 51.735 22.53 ;
      RECT 54.055 22.21 54.315 22.53 ;
      RECT 58.125 22.21 58.385 22.53 ;
      RECT 60.705 22.21 60.965 22.53 ;
      RECT 4.94 22.53 5.17 25.275 ;
      RECT 7.52 22.53 7.75 25.275 ;
      RECT 11.59 22.53 11.82 25.275 ;
      RECT 14.17 22.53 14.4 25.275 ;
      RECT 18.24 22.53 18.47 25.275 ;
      RECT 20.82 22.53 21.05 25.275 ;
      RECT 24.89 22.53 25.12 25.275 ;
      RECT 27.47 22.53 27.7 25.275 ;
      RECT 38.19 22.53 38.42 25.275 ;
      RECT 40.77 22.53 41 25.275 ;
      RECT 44.84 22.53 45.07 25.275 ;
      RECT 47.42 22.53 47.65 25.275 ;
      RECT 51.49 22.53 51.72 25.275 ;
      RECT 54.07 22.53 54.3 25.275 ;
      RECT 58.14 22.53 58.37 25.275 ;
      RECT 60.72 22.53 60.95 25.275 ;
      RECT 31.525 23.66 31.785 23.98 ;
      RECT 34.105 23.66 34.365 23.98 ;
      RECT 31.54 23.98 31.77 25.275 ;
      RECT 34.12 23.98 34.35 25.275 ;
      RECT 3 25.48 8.76 25.71 ;
      RECT 9.65 25.48 15.41 25.71 ;
      RECT 16.3 25.48 22.06 25.71 ;
      RECT 22.95 25.48 28.71 25.71 ;
      RECT 29.6 25.48 35.36 25.71 ;
      RECT 36.25 25.48 42.01 25.71 ;
      RECT 42.9 25.48 48.66 25.71 ;
      RECT 49.55 25.48 55.31 25.71 ;
      RECT 56.2 25.48 61.96 25.71 ;
      RECT 3 26.85 8.76 27.08 ;
      RECT 9.65 26.85 15.41 27.08 ;
      RECT 16.3 26.85 22.06 27.08 ;
      RECT 22.95 26.85 28.71 27.08 ;
      RECT 29.6 26.85 35.36 27.08 ;
      RECT 36.25 26.85 42.01 27.08 ;
      RECT 42.9 26.85 48.66 27.08 ;
      RECT 49.55 26.85 55.31 27.08 ;
      RECT 56.2 26.85 61.96 27.08 ;
      RECT 3 27.08 3.32 33.3 ;
      RECT 9.65 27.08 9.97 33.3 ;
      RECT 16.3 27.08 16.62 33.3 ;
      RECT 22.95 27.08 23.27 33.3 ;
      RECT 29.6 27.08 29.92 33.3 ;
      RECT 36.25 27.08 36.57 33.3 ;
      RECT 42.9 27.08 43.22 33.3 ;
      RECT 49.55 27.08 49.87 33.3 ;
      RECT 56.2 27.08 56.52 33.3 ;
      RECT 3.65 27.285 3.88 28.575 ;
      RECT 4.94 27.285 5.17 30.03 ;
      RECT 6.23 27.285 6.46 28.575 ;
      RECT 7.52 27.285 7.75 30.03 ;
      RECT 8.81 27.285 9.04 28.575 ;
      RECT 10.3 27.285 10.53 28.575 ;
      RECT 11.59 27.285 11.82 30.03 ;
      RECT 12.88 27.285 13.11 28.575 ;
      RECT 14.17 27.285 14.4 30.03 ;
      RECT 15.46 27.285 15.69 28.575 ;
      RECT 16.95 27.285 17.18 28.575 ;
      RECT 18.24 27.285 18.47 30.03 ;
      RECT 19.53 27.285 19.76 28.575 ;
      RECT 20.82 27.285 21.05 30.03 ;
      RECT 22.11 27.285 22.34 28.575 ;
      RECT 23.6 27.285 23.83 28.575 ;
      RECT 24.89 27.285 25.12 30.03 ;
      RECT 26.18 27.285 26.41 28.575 ;
      RECT 27.47 27.285 27.7 30.03 ;
      RECT 28.76 27.285 28.99 28.575 ;
      RECT 30.25 27.285 30.48 28.575 ;
      RECT 31.54 27.285 31.77 31.48 ;
      RECT 32.83 27.285 33.06 28.575 ;
      RECT 34.12 27.285 34.35 31.48 ;
      RECT 35.41 27.285 35.64 28.575 ;
      RECT 36.9 27.285 37.13 28.575 ;
      RECT 38.19 27.285 38.42 30.03 ;
      RECT 39.48 27.285 39.71 28.575 ;
      RECT 40.77 27.285 41 30.03 ;
      RECT 42.06 27.285 42.29 28.575 ;
      RECT 43.55 27.285 43.78 28.575 ;
      RECT 44.84 27.285 45.07 30.03 ;
      RECT 46.13 27.285 46.36 28.575 ;
      RECT 47.42 27.285 47.65 30.03 ;
      RECT 48.71 27.285 48.94 28.575 ;
      RECT 50.2 27.285 50.43 28.575 ;
      RECT 51.49 27.285 51.72 30.03 ;
      RECT 52.78 27.285 53.01 28.575 ;
      RECT 54.07 27.285 54.3 30.03 ;
      RECT 55.36 27.285 55.59 28.575 ;
      RECT 56.85 27.285 57.08 28.575 ;
      RECT 58.14 27.285 58.37 30.03 ;
      RECT 59.43 27.285 59.66 28.575 ;
      RECT 60.72 27.285 60.95 30.03 ;
      RECT 62.01 27.285 62.24 28.575 ;
      RECT 3.635 28.575 3.895 28.895 ;
      RECT 6.215 28.575 6.475 28.895 ;
      RECT 8.795 28.575 9.055 28.895 ;
      RECT 10.285 28.575 10.545 28.895 ;
      RECT 12.865 28.575 13.125 28.895 ;
      RECT 15.445 28.575 15.705 28.895 ;
      RECT 16.935 28.575 17.195 28.895 ;
      RECT 19.515 28.575 19.775 28.895 ;
      RECT 22.095 28.575 22.355 28.895 ;
      RECT 23.585 28.575 23.845 28.895 ;
      RECT 26.165 28.575 26.425 28.895 ;
      RECT 28.745 28.575 29.005 28.895 ;
      RECT 30.235 28.575 30.495 28.895 ;
      RECT 32.815 28.575 33.075 28.895 ;
      RECT 35.395 28.575 35.655 28.895 ;
      RECT 36.885 28.575 37.145 28.895 ;
      RECT 39.465 28.575 39.725 28.895 ;
      RECT 42.045 28.575 42.305 28.895 ;
      RECT 43.535 28.575 43.795 28.895 ;
      RECT 46.115 28.575 46.375 28.895 ;
      RECT 48.695 28.575 48.955 28.895 ;
      RECT 50.185 28.575 50.445 28.895 ;
      RECT 52.765 28.575 53.025 28.895 ;
      RECT 55.345 28.575 55.605 28.895 ;
      RECT 56.835 28.575 57.095 28.895 ;
      RECT 59.415 28.575 59.675 28.895 ;
      RECT 61.995 28.575 62.255 28.895 ;
      RECT 3.65 28.895 3.88 33.095 ;
      RECT 6.23 28.895 6.46 33.095 ;
      RECT 8.81 28.895 9.04 33.095 ;
      RECT 10.3 28.895 10.53 33.095 ;
      RECT 12.88 28.895 13.11 33.095 ;
      RECT 15.46 28.895 15.69 33.095 ;
      RECT 16.95 28.895 17.18 33.095 ;
      RECT 19.53 28.895 19.76 33.095 ;
      RECT 22.11 28.895 22.34 33.095 ;
      RECT 23.6 28.895 23.83 33.095 ;
      RECT 26.18 28.895 26.41 33.095 ;
      RECT 28.76 28.895 28.99 33.095 ;
      RECT 30.25 28.895 30.48 33.095 ;
      RECT 32.83 28.895 33.06 33.095 ;
      RECT 35.41 28.895 35.64 33.095 ;
      RECT 36.9 28.895 37.13 33.095 ;
      RECT 39.48 28.895 39.71 33.095 ;
      RECT 42.06 28.895 42.29 33.095 ;
      RECT 43.55 28.895 43.78 33.095 ;
      RECT 46.13 28.895 46.36 33.095 ;
      RECT 48.71 28.895 48.94 33.095 ;
      RECT 50.2 28.895 50.43 33.095 ;
      RECT 52.78 28.895 53.01 33.095 ;
      RECT 55.36 28.895 55.59 33.095 ;
      RECT 56.85 28.895 57.08 33.095 ;
      RECT 59.43 28.895 59.66 33.095 ;
      RECT 62.01 28.895 62.24 33.095 ;
      RECT 4.925 30.03 5.185 30.35 ;
      RECT 7.505 30.03 7.765 30.35 ;
      RECT 11.575 30.03 11.835 30.35 ;
      RECT 14.155 30.03 14.415 30.35 ;
      RECT 18.225 30.03 18.485 30.35 ;
      RECT 20.805 30.03 21.065 30.35 ;
      RECT 24.875 30.03 25.135 30.35 ;
      RECT 27.455 30.03 27.715 30.35 ;
      RECT 38.175 30.03 38.435 30.35 ;
      RECT 40.755 30.03 41.015 30.35 ;
      RECT 44.825 30.03 45.085 30.35 ;
      RECT 47.405 30.03 47.665 30.35 ;
      RECT 51.475 30.03 51.735 30.35 ;
      RECT 54.055 30.03 54.315 30.35 ;
      RECT 58.125 30.03 58.385 30.35 ;
      RECT 60.705 30.03 60.965 30.35 ;
      RECT 4.94 30.35 5.17 33.095 ;
      RECT 7.52 30.35 7.75 33.095 ;
      RECT 11.59 30.35 11.82 33.095 ;
      RECT 14.17 30.35 14.4 33.095 ;
      RECT 18.24 30.35 18.47 33.095 ;
      RECT 20.82 30.35 21.05 33.095 ;
      RECT 24.89 30.35 25.12 33.095 ;
      RECT 27.47 30.35 27.7 33.095 ;
      RECT 38.19 30.35 38.42 33.095 ;
      RECT 40.77 30.35 41 33.095 ;
      RECT 44.84 30.35 45.07 33.095 ;
      RECT 47.42 30.35 47.65 33.095 ;
      RECT 51.49 30.35 51.72 33.095 ;
      RECT 54.07 30.35 54.3 33.095 ;
      RECT 58.14 30.35 58.37 33.095 ;
      RECT 60.72 30.35 60.95 33.095 ;
      RECT 31.525 31.48 31.785 31.8 ;
      RECT 34.105 31.48 34.365 31.8 ;
      RECT 31.54 31.8 31.77 33.095 ;
      RECT 34.12 31.8 34.35 33.095 ;
      RECT 3 33.3 8.76 33.53 ;
      RECT 9.65 33.3 15.41 33.53 ;
      RECT 16.3 33.3 22.06 33.53 ;
      RECT 22.95 33.3 28.71 33.53 ;
      RECT 29.6 33.3 35.36 33.53 ;
      RECT 36.25 33.3 42.01 33.53 ;
      RECT 42.9 33.3 48.66 33.53 ;
      RECT 49.55 33.3 55.31 33.53 ;
      RECT 56.2 33.3 61.96 33.53 ;
      RECT 0.5 34.6 64.27 35.1 ;
      RECT 0.5 35.1 1 42.605 ;
      RECT 3 36.17 5.11 36.4 ;
      RECT 3 36.4 3.32 40.81 ;
      RECT 3.65 36.605 3.88 37.445 ;
      RECT 4.13 36.605 4.36 38.445 ;
      RECT 4.61 36.605 4.84 37.445 ;
      RECT 5.09 36.605 5.32 38.445 ;
      RECT 3.635 37.445 3.895 37.765 ;
      RECT 4.595 37.445 4.855 37.765 ;
      RECT 3.65 37.765 3.88 40.605 ;
      RECT 4.61 37.765 4.84 40.605 ;
      RECT 4.115 38.445 4.375 38.765 ;
      RECT 5.075 38.445 5.335 38.765 ;
      RECT 4.13 38.765 4.36 40.605 ;
      RECT 5.09 38.765 5.32 40.605 ;
      RECT 3 40.81 4.63 41.04 ;
      RECT 0.5 42.605 64.27 43.105 ;
    LAYER met2 ;
      RECT 3 3.225 27.58 3.625 ;
      RECT 3 4.03 27.58 4.43 ;
      RECT 3 4.83 27.58 5.23 ;
      RECT 3 8.36 27.58 8.76 ;
      RECT 3 9.16 27.58 9.56 ;
      RECT 3 9.965 27.58 10.365 ;
      RECT 3 20.715 76.77 21.115 ;
      RECT 3 22.17 76.77 22.57 ;
      RECT 3 23.62 76.77 24.02 ;
      RECT 3 28.535 76.77 28.935 ;
      RECT 3 29.99 76.77 30.39 ;
      RECT 3 31.44 76.77 31.84 ;
      RECT 3 37.405 76.77 37.805 ;
      RECT 3 38.405 76.77 38.805 ;
      RECT 3 39.405 76.77 39.805 ;
  END
END kartank_core

END LIBRARY
