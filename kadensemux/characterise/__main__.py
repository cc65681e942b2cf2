import sys

from kadensemux.characterise.run import main

sys.exit(main())
