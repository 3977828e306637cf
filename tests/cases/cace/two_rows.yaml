# A datasheet of two spec entries, for a made-up cace command
name: sa_latch
parameters:
  edges:
    spec:
      inside_max:
        display: inside_max
        maximum:
          value: 40
      inside_min:
        display: inside_min
        minimum:
          value: 40
