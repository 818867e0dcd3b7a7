from ..layout import tech
from ..study import spread
