# an abstract view of aon33

  # written by make views
