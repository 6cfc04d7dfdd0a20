// nerpipe logic bench

#include <cmath>
#include <cstdio>
#include <deque>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "Vnerpipe_logic.h"
#include "verilated.h"

namespace {

constexpr double VREF = 0.4;
constexpr double LSB = 2 * VREF / 256;
constexpr int INPUTS = 4096;
constexpr int HALF_PHASES = 10;
constexpr unsigned SEED = 1;
constexpr int SHOWN = 12;

// Offsets stop 0.1 mV short of a quarter of the reference, where RSD still corrects exactly.
constexpr double EXTREME = VREF / 4 - 1e-4;
constexpr double TOLERANCE = 0.5 + 1e-9;

// Times after each clock edge in ps
constexpr uint64_t DECIDE_PS = 4500;
constexpr uint64_t PHASE_END_PS = 10500;
constexpr uint64_t PHASE_START_PS = 12000;
constexpr uint64_t HALF_PS = 50000;

struct Pair {
  bool hi = false;
  bool lo = false;
};

struct Conversion {
  double pixel = 0;
  double offset_hi = 0;
  double offset_lo = 0;
  int pass = 0;
  bool judged = true;
};

struct Pass {
  std::string name;
  int failures = 0;
  int codes = 0;
};

int digit(const Pair& pair) {
  return pair.hi ? 1 : (pair.lo ? 0 : -1);
}

double ideal(double pixel) {
  return (pixel + VREF) / LSB - 0.5;
}

class Bench {
 public:
  Bench(VerilatedContext* context, std::vector<Conversion> plan, std::vector<Pass> passes)
      : context_(context), dut_(new Vnerpipe_logic{context}), plan_(std::move(plan)),
        passes_(std::move(passes)), random_(SEED) {}

  void run() {
    reset();
    const long limit = static_cast<long>(plan_.size() + 3) * HALF_PHASES;
    for (long step = 0; step < limit && !done(); ++step) {
      half_phase(step % 2 == 0);
    }
    finish();
  }

 private:
  // Hold reset over two clock periods, then release it in the middle of a low clock
  void reset() {
    dut_->rst_n = 0;
    dut_->clk = 0;
    drive();
    for (int edge = 0; edge < 4; ++edge) {
      advance(HALF_PS);
      dut_->clk = !dut_->clk;
      drive();
    }
    advance(HALF_PS / 2);
    dut_->rst_n = 1;
    drive();
    advance(HALF_PS / 2);
  }

  // Drive the latches and settle the logic
  void drive() {
    dut_->dec_a_hi = latch_a_.hi;
    dut_->dec_a_lo = latch_a_.lo;
    dut_->dec_b_hi = latch_b_.hi;
    dut_->dec_b_lo = latch_b_.lo;
    dut_->eval();
  }

  void advance(uint64_t picoseconds) {
    context_->timeInc(picoseconds);
    now_ += picoseconds;
  }

  // One half-phase from its clock edge, rising for phi1 and falling for phi2
  void half_phase(bool rising) {
    dut_->clk = rising;
    drive();
    const bool sample = dut_->sample;
    const bool hold = dut_->hold;
    const bool last = dut_->last;
    const bool clear = dut_->clear;

    if (rising) {
      rising_edge(sample);
    }
    if (position_ > 0) {
      check_controls(rising, sample, hold, last, clear);
    }

    // Decide on the output of the half-phase that just ended
    // After a falling edge ph1 is still high, so with last asserted comp_hi compares with zero.
    // That threshold carries no offset, because RSD corrects only the three-level decisions.
    advance(DECIDE_PS);
    const Conversion& conversion = current();
    const double threshold_hi = (!rising && last) ? 0.0 : VREF / 4 + conversion.offset_hi;
    const double threshold_lo = -VREF / 4 + conversion.offset_lo;
    const Pair decision{output_ > threshold_hi, output_ > threshold_lo};
    Pair& starting = rising ? latch_b_ : latch_a_;
    Pair& ending = rising ? latch_a_ : latch_b_;
    starting = decision;
    drive();

    // Open the ending set's latch
    // An open latch shows a random level here, so a read outside its set's amplify phase fails.
    advance(PHASE_END_PS - DECIDE_PS);
    std::uniform_int_distribution<int> level(0, 1);
    ending = Pair{level(random_) == 1, level(random_) == 1};
    drive();

    // Close the starting set's latch and settle the stage
    advance(PHASE_START_PS - PHASE_END_PS);
    if (rising) {
      const int selected = sample ? 0 : digit(latch_b_);
      output_ = 2 * held_b_ - selected * VREF;
      held_a_ = sample ? conversion.pixel : output_;
    } else {
      output_ = hold ? held_a_ : 2 * held_a_ - digit(latch_a_) * VREF;
      held_b_ = clear ? 0.0 : output_;
    }
    advance(HALF_PS - PHASE_START_PS);

    if (position_ > 0) {
      position_ = position_ % HALF_PHASES + 1;
    }
  }

  // Take a code and start a conversion on the logic's own edge
  void rising_edge(bool sample) {
    if (dut_->valid) {
      take_code(dut_->code);
    }
    if (sample) {
      if (position_ == 0) {
        position_ = 1;
      }
      if (started_ < plan_.size()) {
        pending_.push_back(started_);
      }
      ++started_;
    } else if (position_ == 0 && ++waited_ >= HALF_PHASES / 2) {
      fail("no sample within one conversion of reset");
      position_ = -1;
    }
  }

  void take_code(unsigned code) {
    if (pending_.empty()) {
      if (started_ <= plan_.size()) {
        fail("valid code " + std::to_string(code) + " without a conversion");
      }
      return;
    }
    const Conversion& conversion = plan_[pending_.front()];
    pending_.pop_front();
    ++checked_;
    Pass& pass = passes_[conversion.pass];
    ++pass.codes;
    const double error = code - ideal(conversion.pixel);
    if (std::fabs(error) > TOLERANCE) {
      ++pass.failures;
      char text[160];
      std::snprintf(text, sizeof text, "input %+.6f V offsets %+.2f %+.2f mV code %u ideal %.3f error %+.3f LSB",
                    conversion.pixel, conversion.offset_hi * 1e3, conversion.offset_lo * 1e3, code,
                    ideal(conversion.pixel), error);
      fail(text);
    }
    if (pass.codes == INPUTS) {
      std::printf("logic bench: %s, %d codes, %d failures\n", pass.name.c_str(), pass.codes, pass.failures);
      std::fflush(stdout);
    }
  }

  // Check the controls that the stage uses in this half-phase
  void check_controls(bool rising, bool sample, bool hold, bool last, bool clear) {
    const bool coded = started_ > 1;
    if (rising) {
      expect("sample", sample, position_ == 1);
      expect("last", last, position_ == 9);
      if (coded) {
        expect("valid", dut_->valid, position_ == 1);
      }
    } else {
      expect("hold", hold, position_ == 2);
      expect("clear", clear, position_ == 10);
    }
  }

  void expect(const char* name, bool seen, bool wanted) {
    if (seen != wanted) {
      fail(std::string(name) + (seen ? " high" : " low") + " in HP" + std::to_string(position_));
    }
  }

  void fail(const std::string& text) {
    ++failures_;
    if (failures_ <= SHOWN) {
      std::printf("logic bench: failure at %.1f ns: %s\n", now_ / 1e3, text.c_str());
    }
  }

  const Conversion& current() const {
    static const Conversion idle{};
    const size_t index = started_ == 0 ? 0 : started_ - 1;
    return index < plan_.size() ? plan_[index] : idle;
  }

  bool done() const {
    return checked_ == plan_.size() || position_ < 0;
  }

  void finish() {
    dut_->final();
    const long missing = static_cast<long>(plan_.size()) - checked_;
    if (missing > 0) {
      std::printf("logic bench: %ld codes never came out\n", missing);
    }
    std::printf("codes = %ld\n", checked_);
    std::printf("failures = %ld\n", failures_ + missing);
  }

  VerilatedContext* context_;
  std::unique_ptr<Vnerpipe_logic> dut_;
  std::vector<Conversion> plan_;
  std::vector<Pass> passes_;
  std::mt19937 random_;
  std::deque<size_t> pending_;
  Pair latch_a_;
  Pair latch_b_;
  double output_ = 0;
  double held_a_ = 0;
  double held_b_ = 0;
  uint64_t now_ = 0;
  size_t started_ = 0;
  long checked_ = 0;
  long failures_ = 0;
  int position_ = 0;
  int waited_ = 0;
};

}  // namespace

int main(int argc, char** argv) {
  const std::unique_ptr<VerilatedContext> context{new VerilatedContext};
  context->commandArgs(argc, argv);

  // List the offset cases
  std::vector<Pass> passes{{"random offsets"}, {"no offset"}};
  const double extremes[4][2] = {{EXTREME, EXTREME}, {EXTREME, -EXTREME}, {-EXTREME, EXTREME}, {-EXTREME, -EXTREME}};
  for (const auto& pair : extremes) {
    char name[80];
    std::snprintf(name, sizeof name, "offsets %+.1f and %+.1f mV", pair[0] * 1e3, pair[1] * 1e3);
    passes.push_back(Pass{name});
  }

  // Sweep full scale in each case, 16 inputs a code, none on a transition
  std::mt19937 random(SEED);
  std::uniform_real_distribution<double> offset(-EXTREME, EXTREME);
  std::vector<Conversion> plan;
  for (size_t pass = 0; pass < passes.size(); ++pass) {
    for (int index = 0; index < INPUTS; ++index) {
      Conversion conversion;
      conversion.pixel = -VREF + (index + 0.5) * 2 * VREF / INPUTS;
      conversion.pass = static_cast<int>(pass);
      if (pass == 0) {
        conversion.offset_hi = offset(random);
        conversion.offset_lo = offset(random);
      } else if (pass >= 2) {
        conversion.offset_hi = extremes[pass - 2][0];
        conversion.offset_lo = extremes[pass - 2][1];
      }
      plan.push_back(conversion);
    }
  }

  std::printf("logic bench: %zu conversions, %d inputs in each of %zu offset cases, seed %u\n",
              plan.size(), INPUTS, passes.size(), SEED);
  std::fflush(stdout);
  Bench bench(context.get(), std::move(plan), std::move(passes));
  bench.run();
  return 0;
}
