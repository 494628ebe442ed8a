[dev]
M5  = {w = 8, l = 4, m = 1}
M25 = {w = 8, l = 4, m = 2}
M8  = {w = 10, l = 2, m = 4}
M35 = {w = 10, l = 2, m = 2}
M34 = {w = 1, l = 4, m = 1}
M37 = {w = 8, l = 4, m = 1}
M36 = {w = 2, l = 2, m = 1}
M9  = {w = 10, l = 2, m = 4}
M1  = {w = 5, l = 0.5, m = 8}
M3  = {w = 5, l = 1, m = 16}
M6  = {w = 8, l = 4, m = 2}
M10 = {w = 10, l = 2, m = 21}
M2  = {w = 5, l = 0.5, m = 1}
M4  = {w = 5, l = 1, m = 28}
M7  = {w = 8, l = 4, m = 4}
M12 = {w = 4.5, l = 0.75, m = 4}
M31 = {w = 5, l = 0.5, m = 2}
M13 = {w = 10, l = 2, m = 21}
M14 = {w = 5, l = 0.5, m = 1}
M15 = {w = 5, l = 1, m = 28}
M16 = {w = 8, l = 4, m = 4}
M19 = {w = 4.5, l = 0.75, m = 4}
M32 = {w = 5, l = 0.5, m = 2}
M20 = {w = 4.5, l = 0.75, m = 4}
M33 = {w = 5, l = 0.5, m = 2}
M24 = {w = 4.5, l = 0.75, m = 4}
M26 = {w = 5, l = 0.5, m = 2}
M21 = {w = 7.5, l = 0.5, m = 2}
M28 = {w = 5, l = 0.5, m = 8}
M18 = {w = 7.5, l = 0.5, m = 2}
M27 = {w = 5, l = 0.5, m = 8}
M38 = {w = 5, l = 5, m = 3}
M39 = {w = 5, l = 5, m = 3}
R38 = {w = 0.35, l = 3.75, m = 1}
R39 = {w = 0.35, l = 3.75, m = 1}
