# made-up factors on the grid of small.lib's delay_2x3, one row a slew
index_1 = [10, 100]
index_2 = [1, 5, 20]
values = [
  [0.5, 1.0, 2.0],
  [3.0, 1.25, 4.0],
]
