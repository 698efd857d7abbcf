# Flow

The logic's OpenROAD flow script is not built yet, and stands in `signoff/pending`.
