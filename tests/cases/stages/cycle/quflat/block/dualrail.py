from ..models import clock
from . import gf16
