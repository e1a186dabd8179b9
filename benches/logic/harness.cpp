// Trim search testbench around the crystal's frequency table

#include <cerrno>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <memory>
#include <string>
#include <vector>

#include "Vxo_trim.h"
#include "verilated.h"

// Root evaluation of the verilated design, which eval() wraps
void Vxo_trim___024root___eval(Vxo_trim___024root* vlSelf);

namespace {

// Time runs in ticks of 2^-24 as, so that every half period is exact to about 1e-18
using Time = unsigned __int128;
constexpr long double kTicksPerSecond = 1e18L * 16777216.0L;
constexpr uint64_t kTicksPerNanosecond = 16777216000000000ULL;

constexpr int kSelects = 4;
constexpr int kCodes = 128;
constexpr long double kReferenceHz = 50e6L;
constexpr long double kDisturbSeconds = 60e-6L;
constexpr long double kDisturbPpm = -1000.0L;
constexpr uint64_t kResetCycles = 16;
constexpr uint64_t kIdleCycles = 16;
// A search takes about 78 million reference cycles, so twice that means the logic hangs
constexpr uint64_t kSearchCycleLimit = 160000000;

[[noreturn]] void fail(const std::string& message) {
  std::fprintf(stderr, "xo_trim_bench: %s\n", message.c_str());
  std::exit(2);
}

Time half_period(long double hertz) {
  return static_cast<Time>(std::llroundl(kTicksPerSecond / (2.0L * hertz)));
}

Time ticks(long double seconds) {
  return static_cast<Time>(std::llroundl(seconds * 1e9L)) * kTicksPerNanosecond;
}

// Frequencies of every select and code, select by select
std::vector<long double> read_table(const char* path) {
  std::ifstream file(path);
  if (!file) fail(std::string("cannot read the table ") + path);
  std::vector<long double> table;
  std::string line;
  while (std::getline(file, line)) {
    if (line.empty() || line[0] == '#') continue;
    char* end = nullptr;
    errno = 0;
    long double hertz = std::strtold(line.c_str(), &end);
    while (end && (*end == ' ' || *end == '\t' || *end == '\r')) ++end;
    if (errno || end == line.c_str() || *end != '\0' || !(hertz > 0) || !std::isfinite(hertz)) {
      fail(std::string("not a frequency in ") + path + ": " + line);
    }
    table.push_back(hertz);
  }
  if (table.size() != kSelects * kCodes) fail(std::string(path) + " does not hold 512 frequencies");
  return table;
}

struct Crystal {
  uint32_t target;
  long double offset_ppm;
};

class Bench {
 public:
  explicit Bench(const std::vector<long double>& table)
      : table_(table), top_(std::make_unique<Vxo_trim>(&context_)) {
    reference_half_ = half_period(kReferenceHz);
    reference_next_ = reference_half_;
  }

  ~Bench() { top_->final(); }

  // Hold reset with both clocks running
  void reset(long double offset_ppm) {
    set_crystal(offset_ppm, 0, 0);
    top_->rst_n = 0;
    top_->start = 0;
    top_->eval();
    run_cycles(kResetCycles);
    top_->rst_n = 1;
    run_cycles(kIdleCycles);
  }

  // Run one search with the crystal offset_ppm off the table
  void search(int index, const Crystal& crystal) {
    top_->target = crystal.target;
    set_crystal(crystal.offset_ppm, top_->sel, top_->trim);
    std::printf("search %d %u %.9Lf\n", index, crystal.target, crystal.offset_ppm);

    top_->start = 0;
    run_cycles(kIdleCycles);
    top_->start = 1;
    uint64_t cycles = 0;
    uint64_t first_edge = crystal_edges_;
    bool started = false;
    while (true) {
      step_to_reference_edge();
      ++cycles;
      if (top_->busy) started = true;
      if (top_->count_valid) {
        std::printf("measure %u %u %lu\n", static_cast<unsigned>(top_->sel), static_cast<unsigned>(top_->trim),
                    static_cast<unsigned long>(top_->count));
      }
      if (top_->sel != select_) std::printf("select %u %lu\n", static_cast<unsigned>(top_->sel),
                                            static_cast<unsigned long>(cycles));
      if (top_->sel != select_ || top_->trim != code_) follow(top_->sel, top_->trim);
      if (started && top_->done && !top_->busy) break;
      if (cycles > kSearchCycleLimit) fail("the search did not end");
    }
    std::printf("final %u %u %lu %lu\n", static_cast<unsigned>(top_->sel), static_cast<unsigned>(top_->trim),
                static_cast<unsigned long>(cycles), static_cast<unsigned long>(crystal_edges_ - first_edge));
    std::fflush(stdout);
    top_->start = 0;
  }

 private:
  void set_crystal(long double offset_ppm, int select, int code) {
    offset_ppm_ = offset_ppm;
    follow(select, code);
  }

  // Disturb the crystal after a select or code change
  // For 60 us the clock runs 1000 ppm slow and then loses one pulse, so a window
  // that opens too early is off by several counts.
  void follow(int select, int code) {
    select_ = select;
    code_ = code;
    long double hertz = table_[select * kCodes + code] * (1.0L + 1e-6L * offset_ppm_);
    steady_half_ = half_period(hertz);
    crystal_half_ = half_period(hertz * (1.0L + 1e-6L * kDisturbPpm));
    disturb_end_ = now_ + ticks(kDisturbSeconds);
    disturbed_ = true;
  }

  // Evaluate without eval()'s end-of-step bookkeeping
  // eval() locks a mutex on every call to free dynamic objects, which halves the speed.
  // The design has none and prints nothing, so only the first call, which also
  // initialises the model, goes through eval().
  void evaluate() { Vxo_trim___024root___eval(top_->rootp); }

  void run_cycles(uint64_t count) {
    for (uint64_t cycle = 0; cycle < count; ++cycle) step_to_reference_edge();
  }

  // Advance edge by edge up to the next rising edge of the reference
  void step_to_reference_edge() {
    while (true) {
      if (crystal_next_ < reference_next_) {
        now_ = crystal_next_;
        crystal_edge();
        continue;
      }
      now_ = reference_next_;
      reference_next_ += reference_half_;
      if (top_->ref_clk) {
        top_->ref_clk = 0;
        reference_fell_ = true;
        continue;
      }
      rise(top_->ref_clk, reference_fell_);
      return;
    }
  }

  void crystal_edge() {
    if (disturbed_ && now_ >= disturb_end_) {
      disturbed_ = false;
      crystal_half_ = steady_half_;
      drop_pending_ = true;
    }
    crystal_next_ += crystal_half_;
    if (drop_pending_ && !top_->xtal_clk) {
      drop_pending_ = false;
      skip_ = 2;
    }
    if (skip_ > 0) {
      --skip_;
      return;
    }
    if (top_->xtal_clk) {
      top_->xtal_clk = 0;
      crystal_fell_ = true;
    } else {
      ++crystal_edges_;
      rise(top_->xtal_clk, crystal_fell_);
    }
  }

  // Evaluate a rising edge
  // The design has no falling-edge logic and nothing reads it between edges, so a
  // falling edge is evaluated with the next edge, or on its own when that edge is
  // the same clock's rise.
  void rise(uint8_t& clock, bool fell) {
    if (fell) evaluate();
    clock = 1;
    evaluate();
    reference_fell_ = false;
    crystal_fell_ = false;
  }

  const std::vector<long double>& table_;
  VerilatedContext context_;
  std::unique_ptr<Vxo_trim> top_;
  long double offset_ppm_ = 0;
  int select_ = 0;
  int code_ = 0;
  uint64_t crystal_edges_ = 0;
  Time now_ = 0;
  Time reference_half_ = 0;
  Time reference_next_ = 0;
  Time steady_half_ = 0;
  Time crystal_half_ = 0;
  Time crystal_next_ = 0;
  Time disturb_end_ = 0;
  bool disturbed_ = false;
  bool drop_pending_ = false;
  int skip_ = 0;
  bool reference_fell_ = false;
  bool crystal_fell_ = false;
};

}  // namespace

int main(int argc, char** argv) {
  if (argc < 4 || argc % 2 != 0) fail("usage: xo_trim_bench TABLE TARGET OFFSET_PPM [TARGET OFFSET_PPM]...");
  std::vector<long double> table = read_table(argv[1]);

  // Read a target count and a crystal offset for each search
  std::vector<Crystal> crystals;
  for (int index = 2; index < argc; index += 2) {
    char* end = nullptr;
    long double target = std::strtold(argv[index], &end);
    if (*end != '\0' || !(target >= 1) || target != std::floor(target) || target >= 67108864.0L) {
      fail(std::string("not a target count: ") + argv[index]);
    }
    long double offset = std::strtold(argv[index + 1], &end);
    if (*end != '\0' || !std::isfinite(offset) || std::fabs(offset) > 1000.0L) {
      fail(std::string("not a crystal offset in ppm: ") + argv[index + 1]);
    }
    crystals.push_back({static_cast<uint32_t>(target), offset});
  }

  Bench bench(table);
  bench.reset(crystals.front().offset_ppm);
  for (size_t index = 0; index < crystals.size(); ++index) bench.search(static_cast<int>(index), crystals[index]);
  std::printf("end %zu\n", crystals.size());
  return 0;
}
