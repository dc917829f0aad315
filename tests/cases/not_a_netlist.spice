Magic could not read the layout
