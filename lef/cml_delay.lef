# Written by hilint.lef from cml_delay.gds and cml_delay.cdl; rebuilt by make.
# VCC and GND must be fed at both ends of their TopMetal1 straps, top and bottom edge.
# The bias references sit in the top row, and the straps' resistance lies between them and the tails.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cml_delay
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cml_delay 0 0 ;
  SIZE 70 BY 376.12 ;
  SYMMETRY X Y ;
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 0.5 0 3.5 376.12 ;
        RECT 66.5 0 69.5 376.12 ;
    END
  END VCC
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 46.75 369.22 47.25 376.12 ;
    END
  END VDDL
  PIN GND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 5.5 0 8.5 376.12 ;
        RECT 61.5 0 64.5 376.12 ;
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
        RECT 27.45 306.08 27.95 376.12 ;
    END
  END C0
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 26.45 305.08 26.95 376.12 ;
    END
  END C1
  PIN C2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 25.45 306.08 25.95 376.12 ;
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
      RECT 0 0 70 376.12 ;
    LAYER Metal2 ;
      RECT 0 0 70 376.12 ;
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
      RECT 12.5 191.53 57.5 193.53 ;
      RECT 10 194.03 60 196.03 ;
      RECT 12.2 196.53 29.075 198.53 ;
      RECT 40.925 196.53 57.8 198.53 ;
      RECT 0.5 199.03 69.5 201.03 ;
      RECT 26.61 201.53 43.39 202.33 ;
      RECT 5.5 202.83 64.5 204.83 ;
      RECT 16.395 217.435 53.605 219.435 ;
      RECT 26.8 221.735 43.2 222.535 ;
      RECT 20.15 223.035 49.85 223.535 ;
      RECT 12.85 224.035 57.15 224.535 ;
      RECT 5.5 225.035 64.5 227.035 ;
      RECT 13.275 238.25 28.1 239.05 ;
      RECT 41.9 238.25 56.725 239.05 ;
      RECT 12.175 239.55 57.825 241.55 ;
      RECT 10 242.05 60 244.05 ;
      RECT 34 244.55 36 245.35 ;
      RECT 26.8 245.85 43.2 246.65 ;
      RECT 24.45 247.15 45.55 247.65 ;
      RECT 20.15 248.15 49.85 248.65 ;
      RECT 12.85 249.15 57.15 249.65 ;
      RECT 5.5 250.15 64.5 252.15 ;
      RECT 13.275 263.365 28.1 264.165 ;
      RECT 41.9 263.365 56.725 264.165 ;
      RECT 12.175 264.665 57.825 266.665 ;
      RECT 10 267.165 60 269.165 ;
      RECT 34 269.665 36 270.465 ;
      RECT 26.8 270.965 43.2 271.765 ;
      RECT 23.45 272.265 46.55 272.765 ;
      RECT 20.15 273.265 49.85 273.765 ;
      RECT 12.85 274.265 57.15 274.765 ;
      RECT 5.5 275.265 64.5 277.265 ;
      RECT 13.275 288.48 28.1 289.28 ;
      RECT 41.9 288.48 56.725 289.28 ;
      RECT 12.175 289.78 57.825 291.78 ;
      RECT 10 292.28 60 294.28 ;
      RECT 5.5 294.78 64.5 296.78 ;
      RECT 19.64 305.08 26.95 305.58 ;
      RECT 43.05 305.08 50.36 305.58 ;
      RECT 11.24 306.08 25.95 306.58 ;
      RECT 27.45 306.08 28.44 306.58 ;
      RECT 41.56 306.08 42.55 306.58 ;
      RECT 44.05 306.08 58.76 306.58 ;
      RECT 9.95 307.08 10.47 307.58 ;
      RECT 18.35 307.08 18.87 307.58 ;
      RECT 26.75 307.08 27.27 307.58 ;
      RECT 42.73 307.08 43.25 307.58 ;
      RECT 51.13 307.08 51.65 307.58 ;
      RECT 59.53 307.08 60.05 307.58 ;
      RECT 28.75 308.08 33.25 308.58 ;
      RECT 36.75 308.08 41.25 308.58 ;
      RECT 20.35 309.08 29.95 309.58 ;
      RECT 40.05 309.08 49.65 309.58 ;
      RECT 11.95 310.08 28.95 310.58 ;
      RECT 41.05 310.08 58.05 310.58 ;
      RECT 9.95 332.79 12.45 333.29 ;
      RECT 18.35 332.79 20.85 333.29 ;
      RECT 26.75 332.79 29.25 333.29 ;
      RECT 40.75 332.79 43.25 333.29 ;
      RECT 49.15 332.79 51.65 333.29 ;
      RECT 57.55 332.79 60.05 333.29 ;
      RECT 0.5 333.79 69.5 335.79 ;
      RECT 24.45 336.29 45.55 336.79 ;
      RECT 23.45 337.29 46.55 337.79 ;
      RECT 22.45 338.29 47.55 338.79 ;
      RECT 21.45 339.29 48.55 339.79 ;
      RECT 20.45 340.29 49.55 340.79 ;
      RECT 19.45 341.29 50.55 341.79 ;
      RECT 5.5 342.29 64.5 344.29 ;
      RECT 40.05 344.79 42.55 345.29 ;
      RECT 43.05 344.79 43.55 345.29 ;
      RECT 44.05 344.79 46.75 345.29 ;
      RECT 32.5 345.79 58.44 346.59 ;
      RECT 24.6 347.09 36.45 347.89 ;
      RECT 12.96 348.39 38.6 349.19 ;
      RECT 32.5 366.62 53.62 367.42 ;
      RECT 29.6 367.92 36.45 368.72 ;
      RECT 27.45 369.22 39.885 369.72 ;
      RECT 40.4 369.22 47.25 369.72 ;
      RECT 26.45 370.22 43.085 370.72 ;
      RECT 25.45 371.22 46.285 371.72 ;
      RECT 18.48 372.22 38.6 373.02 ;
      RECT 0.5 373.52 69.5 375.52 ;
    LAYER Metal4 ;
      RECT 32.5 0.6 33.3 367.42 ;
      RECT 36.7 0.6 37.5 367.42 ;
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
      RECT 12.5 191.53 14.5 291.78 ;
      RECT 55.5 191.53 57.5 291.78 ;
      RECT 10 194.03 12 294.28 ;
      RECT 58 194.03 60 294.28 ;
      RECT 0.5 199.03 3.5 201.03 ;
      RECT 66.5 199.03 69.5 201.03 ;
      RECT 31.4 201.53 32.2 373.02 ;
      RECT 37.8 201.53 38.6 373.02 ;
      RECT 5.5 202.83 8.5 204.83 ;
      RECT 61.5 202.83 64.5 204.83 ;
      RECT 33.55 221.735 34.35 368.72 ;
      RECT 35.65 221.735 36.45 368.72 ;
      RECT 20.45 223.035 20.95 340.79 ;
      RECT 49.05 223.035 49.55 340.79 ;
      RECT 19.45 224.035 19.95 341.79 ;
      RECT 50.05 224.035 50.55 341.79 ;
      RECT 5.5 225.035 8.5 227.035 ;
      RECT 61.5 225.035 64.5 227.035 ;
      RECT 34.6 244.55 35.4 270.465 ;
      RECT 24.45 247.15 24.95 336.79 ;
      RECT 45.05 247.15 45.55 336.79 ;
      RECT 22.45 248.15 22.95 338.79 ;
      RECT 47.05 248.15 47.55 338.79 ;
      RECT 21.45 249.15 21.95 339.79 ;
      RECT 48.05 249.15 48.55 339.79 ;
      RECT 5.5 250.15 8.5 252.15 ;
      RECT 61.5 250.15 64.5 252.15 ;
      RECT 23.45 272.265 23.95 337.79 ;
      RECT 46.05 272.265 46.55 337.79 ;
      RECT 5.5 275.265 8.5 277.265 ;
      RECT 61.5 275.265 64.5 277.265 ;
      RECT 5.5 294.78 8.5 296.78 ;
      RECT 61.5 294.78 64.5 296.78 ;
      RECT 43.05 305.08 43.55 370.72 ;
      RECT 42.05 306.08 42.55 369.72 ;
      RECT 44.05 306.08 44.55 371.72 ;
      RECT 30.45 308.08 30.95 336.79 ;
      RECT 39.05 308.08 39.55 337.79 ;
      RECT 29.45 309.08 29.95 338.79 ;
      RECT 40.05 309.08 40.55 339.79 ;
      RECT 28.45 310.08 28.95 340.79 ;
      RECT 41.05 310.08 41.55 341.79 ;
      RECT 0.5 333.79 3.5 335.79 ;
      RECT 66.5 333.79 69.5 335.79 ;
      RECT 5.5 342.29 8.5 344.29 ;
      RECT 61.5 342.29 64.5 344.29 ;
      RECT 0.5 373.52 3.5 375.52 ;
      RECT 66.5 373.52 69.5 375.52 ;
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
      RECT 5.5 225.035 8.5 227.035 ;
      RECT 61.5 225.035 64.5 227.035 ;
      RECT 5.5 250.15 8.5 252.15 ;
      RECT 61.5 250.15 64.5 252.15 ;
      RECT 5.5 275.265 8.5 277.265 ;
      RECT 61.5 275.265 64.5 277.265 ;
      RECT 5.5 294.78 8.5 296.78 ;
      RECT 61.5 294.78 64.5 296.78 ;
      RECT 0.5 333.79 3.5 335.79 ;
      RECT 66.5 333.79 69.5 335.79 ;
      RECT 5.5 342.29 8.5 344.29 ;
      RECT 61.5 342.29 64.5 344.29 ;
      RECT 0.5 373.52 3.5 375.52 ;
      RECT 66.5 373.52 69.5 375.52 ;
  END
END cml_delay

END LIBRARY
