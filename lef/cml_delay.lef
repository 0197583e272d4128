# Written by hilint.lef from cml_delay.gds and cml_delay.cdl; rebuilt by make.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_delay
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_delay 0 0 ;
  SIZE 70 BY 432.28 ;
  SYMMETRY X Y ;
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.5 0 3.5 432.28 ;
        RECT 66.5 0 69.5 432.28 ;
    END
  END VCC
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 46.75 425.38 47.25 432.28 ;
    END
  END VDDL
  PIN GND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 5.5 0 8.5 432.28 ;
        RECT 61.5 0 64.5 432.28 ;
    END
  END GND
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 25.75 0 26.25 2.4 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 43.75 0 44.25 2.4 ;
    END
  END INN
  PIN C0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 27.45 368.24 27.95 432.28 ;
    END
  END C0
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 26.45 367.24 26.95 432.28 ;
    END
  END C1
  PIN C2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 25.45 368.24 25.95 432.28 ;
    END
  END C2
  PIN OUTP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 41.19 219.935 70 221.235 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 219.935 28.81 221.235 ;
    END
  END OUTN
  OBS
    LAYER Metal1 ;
      RECT 0 0 70 432.28 ;
    LAYER Metal2 ;
      RECT 0 0 70 432.28 ;
    LAYER Metal3 ;
      RECT 32.5 0.6 37.5 1.4 ;
      RECT 24.835 1.9 26.25 2.4 ;
      RECT 43.75 1.9 45.165 2.4 ;
      RECT 0.5 2.9 69.5 4.9 ;
      RECT 5.5 5.4 64.5 7.4 ;
      RECT 25.435 22.41 44.565 23.91 ;
      RECT 18.26 24.41 25.835 25.91 ;
      RECT 44.165 24.41 51.74 25.91 ;
      RECT 32.5 26.41 37.5 27.21 ;
      RECT 0.5 27.71 69.5 29.71 ;
      RECT 5.5 30.21 64.5 32.21 ;
      RECT 25.435 47.22 44.565 48.72 ;
      RECT 18.26 49.22 25.835 50.72 ;
      RECT 44.165 49.22 51.74 50.72 ;
      RECT 32.5 51.22 37.5 52.02 ;
      RECT 0.5 52.52 69.5 54.52 ;
      RECT 5.5 55.02 64.5 57.02 ;
      RECT 25.435 72.03 44.565 73.53 ;
      RECT 18.26 74.03 25.835 75.53 ;
      RECT 44.165 74.03 51.74 75.53 ;
      RECT 32.5 76.03 37.5 76.83 ;
      RECT 0.5 77.33 69.5 79.33 ;
      RECT 5.5 79.83 64.5 81.83 ;
      RECT 13.75 96.84 24.735 98.34 ;
      RECT 25.435 96.84 44.565 98.34 ;
      RECT 45.265 96.84 56.25 98.34 ;
      RECT 32.5 98.84 37.5 99.64 ;
      RECT 20.75 100.14 25.835 101.64 ;
      RECT 44.165 100.14 49.25 101.64 ;
      RECT 0.5 102.14 69.5 104.14 ;
      RECT 5.5 104.64 64.5 106.64 ;
      RECT 25.435 121.65 44.565 123.15 ;
      RECT 15.495 123.65 24.735 125.15 ;
      RECT 45.265 123.65 54.505 125.15 ;
      RECT 24.61 125.65 45.39 126.45 ;
      RECT 0.5 126.95 69.5 128.95 ;
      RECT 5.5 129.45 64.5 131.45 ;
      RECT 16.795 145.985 26.81 147.285 ;
      RECT 43.19 145.985 53.205 147.285 ;
      RECT 14.395 147.785 55.605 149.785 ;
      RECT 24.61 150.285 45.39 151.085 ;
      RECT 13.75 151.585 16.995 153.085 ;
      RECT 53.005 151.585 56.25 153.085 ;
      RECT 0.5 153.585 69.5 155.585 ;
      RECT 5.5 156.085 64.5 158.085 ;
      RECT 14.395 172.62 55.605 174.62 ;
      RECT 16.795 175.12 26.81 176.42 ;
      RECT 43.19 175.12 53.205 176.42 ;
      RECT 22.15 176.92 29.575 178.22 ;
      RECT 40.425 176.92 47.85 178.22 ;
      RECT 12.2 178.72 57.8 180.72 ;
      RECT 5.5 181.22 64.5 183.22 ;
      RECT 10 191.53 60 193.53 ;
      RECT 10 194.03 60 196.03 ;
      RECT 12.2 196.53 29.075 198.53 ;
      RECT 40.925 196.53 57.8 198.53 ;
      RECT 0.5 199.03 69.5 201.03 ;
      RECT 26.61 201.53 43.39 202.33 ;
      RECT 5.5 202.83 64.5 204.83 ;
      RECT 16.395 217.435 53.605 219.435 ;
      RECT 33.6 221.735 36.4 222.535 ;
      RECT 27.45 223.035 30.95 223.535 ;
      RECT 39.05 223.035 42.55 223.535 ;
      RECT 5.5 224.035 64.5 226.035 ;
      RECT 27.875 237.25 42.125 238.05 ;
      RECT 10 238.55 27.575 240.55 ;
      RECT 42.425 238.55 60 240.55 ;
      RECT 33.6 241.05 36.4 241.85 ;
      RECT 27.45 242.35 29.95 242.85 ;
      RECT 40.05 242.35 42.55 242.85 ;
      RECT 5.5 243.35 64.5 245.35 ;
      RECT 27.875 256.565 42.125 257.365 ;
      RECT 10 257.865 27.575 259.865 ;
      RECT 42.425 257.865 60 259.865 ;
      RECT 33.6 260.365 36.4 261.165 ;
      RECT 27.45 261.665 29.95 262.165 ;
      RECT 40.05 261.665 42.55 262.165 ;
      RECT 5.5 262.665 64.5 264.665 ;
      RECT 27.875 275.88 42.125 276.68 ;
      RECT 10 277.18 27.575 279.18 ;
      RECT 42.425 277.18 60 279.18 ;
      RECT 33.6 279.68 36.4 280.48 ;
      RECT 27.45 280.98 28.95 281.48 ;
      RECT 41.05 280.98 42.55 281.48 ;
      RECT 5.5 281.98 64.5 283.98 ;
      RECT 27.875 295.195 42.125 295.995 ;
      RECT 10 296.495 27.575 298.495 ;
      RECT 42.425 296.495 60 298.495 ;
      RECT 33.6 298.995 36.4 299.795 ;
      RECT 27.45 300.295 28.95 300.795 ;
      RECT 41.05 300.295 42.55 300.795 ;
      RECT 5.5 301.295 64.5 303.295 ;
      RECT 27.875 314.51 42.125 315.31 ;
      RECT 10 315.81 27.575 317.81 ;
      RECT 42.425 315.81 60 317.81 ;
      RECT 33.6 318.31 36.4 319.11 ;
      RECT 27.45 319.61 28.95 320.11 ;
      RECT 41.05 319.61 42.55 320.11 ;
      RECT 5.5 320.61 64.5 322.61 ;
      RECT 27.875 333.825 42.125 334.625 ;
      RECT 10 335.125 27.575 337.125 ;
      RECT 42.425 335.125 60 337.125 ;
      RECT 33.6 337.625 36.4 338.425 ;
      RECT 27.45 338.925 28.95 339.425 ;
      RECT 41.05 338.925 42.55 339.425 ;
      RECT 5.5 339.925 64.5 341.925 ;
      RECT 27.875 353.14 42.125 353.94 ;
      RECT 10 354.44 27.575 356.44 ;
      RECT 42.425 354.44 60 356.44 ;
      RECT 5.5 356.94 64.5 358.94 ;
      RECT 19.64 367.24 26.95 367.74 ;
      RECT 43.05 367.24 50.36 367.74 ;
      RECT 11.24 368.24 25.95 368.74 ;
      RECT 27.45 368.24 28.44 368.74 ;
      RECT 41.56 368.24 42.55 368.74 ;
      RECT 44.05 368.24 58.76 368.74 ;
      RECT 9.95 369.24 10.47 369.74 ;
      RECT 18.35 369.24 18.87 369.74 ;
      RECT 26.75 369.24 27.27 369.74 ;
      RECT 42.73 369.24 43.25 369.74 ;
      RECT 51.13 369.24 51.65 369.74 ;
      RECT 59.53 369.24 60.05 369.74 ;
      RECT 28.75 370.24 33.25 370.74 ;
      RECT 36.75 370.24 41.25 370.74 ;
      RECT 20.35 371.24 29.95 371.74 ;
      RECT 40.05 371.24 49.65 371.74 ;
      RECT 11.95 372.24 28.95 372.74 ;
      RECT 41.05 372.24 58.05 372.74 ;
      RECT 9.95 394.95 12.45 395.45 ;
      RECT 18.35 394.95 20.85 395.45 ;
      RECT 26.75 394.95 29.25 395.45 ;
      RECT 40.75 394.95 43.25 395.45 ;
      RECT 49.15 394.95 51.65 395.45 ;
      RECT 57.55 394.95 60.05 395.45 ;
      RECT 0.5 395.95 69.5 397.95 ;
      RECT 5.5 398.45 64.5 400.45 ;
      RECT 40.05 400.95 42.55 401.45 ;
      RECT 43.05 400.95 43.55 401.45 ;
      RECT 44.05 400.95 46.75 401.45 ;
      RECT 32.5 401.95 58.44 402.75 ;
      RECT 24.6 403.25 36.4 404.05 ;
      RECT 12.96 404.55 38.6 405.35 ;
      RECT 32.5 422.78 53.62 423.58 ;
      RECT 29.6 424.08 36.4 424.88 ;
      RECT 27.45 425.38 39.885 425.88 ;
      RECT 40.4 425.38 47.25 425.88 ;
      RECT 26.45 426.38 43.085 426.88 ;
      RECT 25.45 427.38 46.285 427.88 ;
      RECT 18.48 428.38 38.6 429.18 ;
      RECT 0.5 429.68 69.5 431.68 ;
    LAYER Metal4 ;
      RECT 32.5 0.6 33.3 423.58 ;
      RECT 36.7 0.6 37.5 423.58 ;
      RECT 0.5 2.9 3.5 4.9 ;
      RECT 66.5 2.9 69.5 4.9 ;
      RECT 5.5 5.4 8.5 7.4 ;
      RECT 61.5 5.4 64.5 7.4 ;
      RECT 20.75 24.41 22.25 101.64 ;
      RECT 47.75 24.41 49.25 101.64 ;
      RECT 0.5 27.71 3.5 29.71 ;
      RECT 66.5 27.71 69.5 29.71 ;
      RECT 5.5 30.21 8.5 32.21 ;
      RECT 61.5 30.21 64.5 32.21 ;
      RECT 0.5 52.52 3.5 54.52 ;
      RECT 66.5 52.52 69.5 54.52 ;
      RECT 5.5 55.02 8.5 57.02 ;
      RECT 61.5 55.02 64.5 57.02 ;
      RECT 0.5 77.33 3.5 79.33 ;
      RECT 66.5 77.33 69.5 79.33 ;
      RECT 5.5 79.83 8.5 81.83 ;
      RECT 61.5 79.83 64.5 81.83 ;
      RECT 13.75 96.84 15.25 153.085 ;
      RECT 54.75 96.84 56.25 153.085 ;
      RECT 0.5 102.14 3.5 104.14 ;
      RECT 66.5 102.14 69.5 104.14 ;
      RECT 5.5 104.64 8.5 106.64 ;
      RECT 61.5 104.64 64.5 106.64 ;
      RECT 0.5 126.95 3.5 128.95 ;
      RECT 66.5 126.95 69.5 128.95 ;
      RECT 5.5 129.45 8.5 131.45 ;
      RECT 61.5 129.45 64.5 131.45 ;
      RECT 22.15 145.985 23.45 178.22 ;
      RECT 46.55 145.985 47.85 178.22 ;
      RECT 0.5 153.585 3.5 155.585 ;
      RECT 66.5 153.585 69.5 155.585 ;
      RECT 5.5 156.085 8.5 158.085 ;
      RECT 61.5 156.085 64.5 158.085 ;
      RECT 5.5 181.22 8.5 183.22 ;
      RECT 61.5 181.22 64.5 183.22 ;
      RECT 10 191.53 12 356.44 ;
      RECT 58 191.53 60 356.44 ;
      RECT 0.5 199.03 3.5 201.03 ;
      RECT 66.5 199.03 69.5 201.03 ;
      RECT 31.4 201.53 32.2 429.18 ;
      RECT 37.8 201.53 38.6 429.18 ;
      RECT 5.5 202.83 8.5 204.83 ;
      RECT 61.5 202.83 64.5 204.83 ;
      RECT 33.6 221.735 34.4 424.88 ;
      RECT 35.6 221.735 36.4 424.88 ;
      RECT 30.45 223.035 30.95 370.74 ;
      RECT 39.05 223.035 39.55 370.74 ;
      RECT 5.5 224.035 8.5 226.035 ;
      RECT 61.5 224.035 64.5 226.035 ;
      RECT 29.45 242.35 29.95 371.74 ;
      RECT 40.05 242.35 40.55 371.74 ;
      RECT 5.5 243.35 8.5 245.35 ;
      RECT 61.5 243.35 64.5 245.35 ;
      RECT 5.5 262.665 8.5 264.665 ;
      RECT 61.5 262.665 64.5 264.665 ;
      RECT 28.45 280.98 28.95 372.74 ;
      RECT 41.05 280.98 41.55 372.74 ;
      RECT 5.5 281.98 8.5 283.98 ;
      RECT 61.5 281.98 64.5 283.98 ;
      RECT 5.5 301.295 8.5 303.295 ;
      RECT 61.5 301.295 64.5 303.295 ;
      RECT 5.5 320.61 8.5 322.61 ;
      RECT 61.5 320.61 64.5 322.61 ;
      RECT 5.5 339.925 8.5 341.925 ;
      RECT 61.5 339.925 64.5 341.925 ;
      RECT 5.5 356.94 8.5 358.94 ;
      RECT 61.5 356.94 64.5 358.94 ;
      RECT 43.05 367.24 43.55 426.88 ;
      RECT 42.05 368.24 42.55 425.88 ;
      RECT 44.05 368.24 44.55 427.88 ;
      RECT 0.5 395.95 3.5 397.95 ;
      RECT 66.5 395.95 69.5 397.95 ;
      RECT 5.5 398.45 8.5 400.45 ;
      RECT 61.5 398.45 64.5 400.45 ;
      RECT 0.5 429.68 3.5 431.68 ;
      RECT 66.5 429.68 69.5 431.68 ;
    LAYER Metal5 ;
      RECT 0.5 2.9 3.5 4.9 ;
      RECT 66.5 2.9 69.5 4.9 ;
      RECT 5.5 5.4 8.5 7.4 ;
      RECT 61.5 5.4 64.5 7.4 ;
      RECT 0.5 27.71 3.5 29.71 ;
      RECT 66.5 27.71 69.5 29.71 ;
      RECT 5.5 30.21 8.5 32.21 ;
      RECT 61.5 30.21 64.5 32.21 ;
      RECT 0.5 52.52 3.5 54.52 ;
      RECT 66.5 52.52 69.5 54.52 ;
      RECT 5.5 55.02 8.5 57.02 ;
      RECT 61.5 55.02 64.5 57.02 ;
      RECT 0.5 77.33 3.5 79.33 ;
      RECT 66.5 77.33 69.5 79.33 ;
      RECT 5.5 79.83 8.5 81.83 ;
      RECT 61.5 79.83 64.5 81.83 ;
      RECT 0.5 102.14 3.5 104.14 ;
      RECT 66.5 102.14 69.5 104.14 ;
      RECT 5.5 104.64 8.5 106.64 ;
      RECT 61.5 104.64 64.5 106.64 ;
      RECT 0.5 126.95 3.5 128.95 ;
      RECT 66.5 126.95 69.5 128.95 ;
      RECT 5.5 129.45 8.5 131.45 ;
      RECT 61.5 129.45 64.5 131.45 ;
      RECT 0.5 153.585 3.5 155.585 ;
      RECT 66.5 153.585 69.5 155.585 ;
      RECT 5.5 156.085 8.5 158.085 ;
      RECT 61.5 156.085 64.5 158.085 ;
      RECT 5.5 181.22 8.5 183.22 ;
      RECT 61.5 181.22 64.5 183.22 ;
      RECT 0.5 199.03 3.5 201.03 ;
      RECT 66.5 199.03 69.5 201.03 ;
      RECT 5.5 202.83 8.5 204.83 ;
      RECT 61.5 202.83 64.5 204.83 ;
      RECT 5.5 224.035 8.5 226.035 ;
      RECT 61.5 224.035 64.5 226.035 ;
      RECT 5.5 243.35 8.5 245.35 ;
      RECT 61.5 243.35 64.5 245.35 ;
      RECT 5.5 262.665 8.5 264.665 ;
      RECT 61.5 262.665 64.5 264.665 ;
      RECT 5.5 281.98 8.5 283.98 ;
      RECT 61.5 281.98 64.5 283.98 ;
      RECT 5.5 301.295 8.5 303.295 ;
      RECT 61.5 301.295 64.5 303.295 ;
      RECT 5.5 320.61 8.5 322.61 ;
      RECT 61.5 320.61 64.5 322.61 ;
      RECT 5.5 339.925 8.5 341.925 ;
      RECT 61.5 339.925 64.5 341.925 ;
      RECT 5.5 356.94 8.5 358.94 ;
      RECT 61.5 356.94 64.5 358.94 ;
      RECT 0.5 395.95 3.5 397.95 ;
      RECT 66.5 395.95 69.5 397.95 ;
      RECT 5.5 398.45 8.5 400.45 ;
      RECT 61.5 398.45 64.5 400.45 ;
      RECT 0.5 429.68 3.5 431.68 ;
      RECT 66.5 429.68 69.5 431.68 ;
  END
END cml_delay

END LIBRARY
